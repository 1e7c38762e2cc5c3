import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "merge_fingers", Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

EXTRACTED = """* hs_slicer, extracted by Magic
.subckt cell A B G VSSA
X0 VSSA VSSA VSSA VSSA sg13_lv_nmos ad=0.17p pd=1.68u as=0.7n ps=4m w=0.5u l=4u pre_layout=0
X1 A G VSSA VSSA sg13_lv_nmos ad=95f pd=0.88u as=0.1p ps=1u w=0.5u l=4u pre_layout=0
X2 VSSA G A VSSA sg13_lv_nmos ad=0.1p pd=1u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X3 B G VSSA VSSA sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X4 A G VSSA VSSA sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=1u l=4u pre_layout=0
X5 A B VSSA rppd l=2.8u w=0.5u b=0
C0 A B 1.5f
C1 A VSSA 2f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_fingers_merge_whichever_way_round():
    merged = merge_fingers.merge(EXTRACTED)
    found = {(d[1], d[2], d[3], d[6]): d for d in devices(merged)}
    assert len(found) == 3
    pair = found[("A", "G", "VSSA", "w=0.5u")]
    assert "m=2" in pair
    # the swapped finger's areas follow its terminals, so node A keeps 95 fF of drain area
    assert "ad=9.5e-14" in pair and "as=1e-13" in pair
    assert "m=1" in found[("B", "G", "VSSA", "w=0.5u")]
    assert "m=1" in found[("A", "G", "VSSA", "w=1u")]


def test_dummies_go_and_everything_else_stays():
    merged = merge_fingers.merge(EXTRACTED)
    assert "VSSA VSSA VSSA VSSA" not in merged
    assert "X5 A B VSSA rppd l=2.8u w=0.5u b=0" in merged
    assert "C0 A B 1.5f" in merged and "C1 A VSSA 2f" in merged
    assert merged.index("XM") < merged.index(".ends")


@pytest.mark.parametrize("broken", [
    EXTRACTED.replace("w=0.5u l=4u pre_layout=0\nX2", "w=0.5u l=4u pre_layout\nX2"),
    EXTRACTED.replace("as=0.1p", "as=tenp"),
    EXTRACTED.replace(".subckt cell A B G VSSA\n", ""),
    EXTRACTED.replace(".ends\n", ""),
    EXTRACTED.replace("X3 B G VSSA VSSA sg13_lv_nmos ad=95f", "X3 B G VSSA VSSA sg13_lv_nmos"),
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(broken)
