# =============================================================================
# taps.py  Every tap region of the drawn core holds a contact
# =============================================================================
# Magic's full rules split a varactor's gate region from the n-taps beside it
# and report it as an uncontacted tap (licon.16), even in the kit generator's
# own cell. This check reads the GDS, where the gate region and its contacted
# taps form one tap shape, and holds every merged tap shape to a contact.
import sys
from pathlib import Path

import klayout.db as db

TAP = (65, 44)
LICON = (66, 44)
GDS = Path("build/layout/vco_core.gds")


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def uncontacted(layout, cell):
    """Boxes, in um, of the merged tap shapes that no contact touches."""
    taps = region(layout, cell, TAP)
    contacts = region(layout, cell, LICON)
    return [shape.bbox().to_dtype(layout.dbu) for shape in taps.not_interacting(contacts).each()]


def main(path=GDS):
    if not path.is_file():
        sys.exit(f"error: {path} is missing; run make layout")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    count = region(layout, cell, TAP).count()
    if count == 0:
        sys.exit(f"error: {path} has no tap shapes")
    bare = uncontacted(layout, cell)
    for box in bare:
        print(f"error: {cell.name}: tap without a contact at {box}", file=sys.stderr)
    print(f"{cell.name}: taps = {count}, uncontacted = {len(bare)}")
    return 1 if bare else 0


if __name__ == "__main__":
    sys.exit(main())
