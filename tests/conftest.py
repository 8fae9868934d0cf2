# =============================================================================
# conftest.py  Import paths for the bench and model tests
# =============================================================================
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

for folder in (ROOT / "benches", ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
