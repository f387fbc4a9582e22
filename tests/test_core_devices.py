import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import core_devices  # noqa: E402

SCHEMATIC = """.subckt gyrat_core vdda vss a b
xmp_ref nref vpb vdda vdda sg13_hv_pmos w=2u l=4u  ; drawn as halves
xm1 vpb g1 ndeg vss sg13_hv_nmos w=2u l=2u
xmr nsh gr vss vss sg13_hv_nmos w=66u l=4u ng=3
xrdeg ndeg vss vss rhigh w=0.5u l=167u
xcvo2 vo2 vss cap_cmim w=20u l=20u
.ends
"""

LAYOUT = """set rows {
    {res xrdeg 16.7 10 ndeg vss  space 2}
    {mos xm1 n 2 2 1 vpb g1 ndeg  mos xmr n 22 4 3 nsh gr vss}
    {mos xdum_l p 1 4 1 vdda vdda vdda  mos xmp_refa p 1 4 1 nref vpb vdda
     mos xmp_refb p 1 4 1 nref vpb vdda}
}
foreach {name size net} {xcvo2 20 vo2} {
}
"""


def check(schematic=SCHEMATIC, layout=LAYOUT):
    return core_devices.compare(core_devices.schematic_devices(schematic, "gyrat_core"),
                                core_devices.layout_devices(layout))


def test_agreeing_lists_with_halves_and_a_dummy():
    assert check() == []


@pytest.mark.parametrize("layout, words", [
    (LAYOUT.replace("xmp_refb p 1 4 1", "xmp_refb p 2 4 1"), "3 um wide"),
    (LAYOUT.replace("xm1 n 2 2 1 vpb g1 ndeg", "xm1 n 2 2 1 vpb ndeg g1"), "joins vpb ndeg g1"),
    (LAYOUT.replace("xmr n 22 4 3", "xmr n 33 4 2"), "2 fingers"),
    (LAYOUT.replace("xrdeg 16.7 10", "xrdeg 16.7 5"), "83.5 um long"),
    (LAYOUT.replace("xm1 n 2 2 1", "xm1 p 2 2 1"), "pMOS"),
    (LAYOUT.replace("xcvo2 20 vo2", "xcvo2 10 vo2"), "10 um wide"),
    (LAYOUT.replace("mos xm1 n 2 2 1 vpb g1 ndeg", ""), "xm1 is in the schematic but not drawn"),
    (LAYOUT.replace("xdum_l p 1 4 1 vdda vdda vdda", "xdum_l p 1 4 1 vpb vdda vdda"), "not a tied dummy"),
    (LAYOUT.replace("xdum_l", "xextra"), "not a tied dummy"),
])
def test_each_slip_is_named(layout, words):
    problems = check(layout=layout)
    assert problems and any(words in problem for problem in problems), problems


def test_schematic_resize_is_caught():
    assert "drawn 2 um wide" in check(schematic=SCHEMATIC.replace("xmp_ref nref vpb vdda vdda sg13_hv_pmos w=2u",
                                                                  "xmp_ref nref vpb vdda vdda sg13_hv_pmos w=4u"))[0]


@pytest.mark.parametrize("layout", [
    "no rows here\n",
    LAYOUT.replace("mos xm1 n 2 2 1", "mos xm1 n two 2 1"),
    LAYOUT.replace("space 2", "gap 2"),
    LAYOUT.replace("foreach {name size net} {xcvo2 20 vo2}", ""),
    LAYOUT.replace("set rows {", "set rows {{"),
])
def test_garbled_layout_fails(layout):
    with pytest.raises(core_devices.DeviceError):
        core_devices.layout_devices(layout)


def test_garbled_or_missing_schematic_fails(tmp_path):
    with pytest.raises(core_devices.DeviceError):
        core_devices.schematic_devices(SCHEMATIC.replace("w=2u l=2u", "w=2x l=2u"), "gyrat_core")
    with pytest.raises(core_devices.DeviceError):
        core_devices.schematic_devices(SCHEMATIC, "nokit_cell")
    assert core_devices.main([str(tmp_path / "absent.tcl"), str(tmp_path / "absent.spice")]) == 1


def test_the_committed_core_agrees():
    root = Path(__file__).resolve().parent.parent
    assert core_devices.main([str(root / "layout" / "gyrat_core.tcl"), str(root / "circuits" / "gyrat_core.spice")]) == 0
