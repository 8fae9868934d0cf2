# =============================================================================
# test_layout_merge.py  Merging of parallel extracted fingers
# =============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import merge                         # noqa: E402

EXTRACTED = """* vco_core, extracted by Magic
.subckt vco_core outp outn tail vdd vss
X0 tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=0.5
X1 vdd pg tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.0 pd=8.0 as=6.96 ps=48.58 w=24 l=0.5
X2 gpa vct vss sky130_fd_pr__cap_var_lvt w=2 l=0.18
X3 gpa vct vss sky130_fd_pr__cap_var_lvt w=2 l=0.18
X4 gpa vct vss sky130_fd_pr__cap_var_lvt w=2 l=0.36
X5 outp xp3 sky130_fd_pr__cap_mim_m3_1 l=4.25 w=4.25
X6 outn xp3 sky130_fd_pr__cap_mim_m3_1 l=4.25 w=4.25
C0 outp vss 6.2e-14
.ends vco_core
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in ("X", "x")]


def test_parallel_fingers_merge_with_their_junctions():
    merged = devices(merge.merge(EXTRACTED))
    assert len(merged) == 5
    tail = merged[0]
    # the second finger is drawn with drain and source swapped
    assert tail[1:5] == ["tail", "pg", "vdd", "vdd"]
    params = dict(word.split("=") for word in tail[6:])
    assert params["m"] == "2"
    assert float(params["ad"]) == pytest.approx((3.48 + 6.96) / 2)
    assert float(params["as"]) == pytest.approx((3.48 + 1.0) / 2)
    assert float(params["ps"]) == pytest.approx((24.29 + 8.0) / 2)


def test_only_equal_sizes_and_nets_merge():
    merged = devices(merge.merge(EXTRACTED))
    varactors = [line for line in merged if "cap_var" in line[4]]
    assert [dict(w.split("=") for w in line[5:]).get("m") for line in varactors] == ["2", None]
    mims = [line for line in merged if "cap_mim" in line[3]]
    assert [line[1:3] for line in mims] == [["outp", "xp3"], ["outn", "xp3"]]


def test_capacitors_and_order_are_kept():
    text = merge.merge(EXTRACTED)
    assert "C0 outp vss 6.2e-14" in text
    assert text.splitlines()[1].startswith(".subckt vco_core")
    assert text.splitlines()[-1] == ".ends vco_core"


@pytest.mark.parametrize("line", ["X9 a b c", "X9 a b sky130_fd_pr__cap_mim_m3_1 w", "X9 a b sky130_fd_pr__cap_mim_m3_1 w=1 m=2"])
def test_garbled_devices_fail(line):
    with pytest.raises(merge.NetlistError):
        merge.merge(EXTRACTED.replace("C0 outp", line + "\nC0 outp"))


SCHEMATIC = """.subckt vco_core outp outn tail vdd vss
xmpt  tail  pg    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=2
+ ad=3.48 as=6.96 $ two fingers
xvpa  gpa   vct   vss        sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=2
xrp0  xp0   nb0   vss        sky130_fd_pr__res_high_po w=0.35 l=50
.ends vco_core
"""


def test_merged_devices_take_the_schematic_names():
    extracted = EXTRACTED.replace("C0 outp", "X7 nb0 xp0 vss sky130_fd_pr__res_high_po_0p35 l=50\nC0 outp")
    merged = devices(merge.merge(extracted, SCHEMATIC))
    # a second size on the same nets gets a suffix; MIMs with no match keep theirs
    assert [line[0] for line in merged] == ["xmpt", "xvpa", "xvpa_2", "X5", "X6", "xrp0"]
