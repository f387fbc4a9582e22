import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import site_extraction  # noqa: E402

# Made-up netlist in the form Magic writes
EXTRACTED = """* gyrat_site, extracted by Magic
.subckt gyrat_site sense ret vss
X0 ret sense sense vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=1u
X1 ret ret ret vss sg13_hv_nmos ad=1p pd=6u as=2p ps=9u w=5u l=1u
X2 ret ret ret vss sg13_hv_nmos
+ ad=1p pd=6u as=0 ps=0 w=5u l=1u
Cw0 ret sense 1.2e-15
Cw1 ret vss 3.2e-15
.ends gyrat_site
"""

SCHEMATIC = """.subckt gyrat_site sense ret vss trise=0
* SENSING DEVICE
xm3 sense sense ret vss sg13_hv_nmos w=10u l=1u ng=2 trise={trise} ; two fingers
xdum ret ret ret vss sg13_hv_nmos w=5u l=1u trise={trise}
.ends
"""


def lines_of(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


# RESTORED PARAMETER
def test_every_mos_gets_trise_once():
    out = site_extraction.restore_trise(EXTRACTED, "gyrat_site", 3)
    lines = lines_of(out)
    assert lines[0] == ".subckt gyrat_site sense ret vss trise=0"
    mos = [line for line in lines if "sg13_hv_nmos" in line]
    assert len(mos) == 3
    assert all(line.endswith(" trise={trise}") and line.count("trise=") == 1 for line in mos)
    assert out.count("trise={trise}") == 3


def test_continued_device_is_joined_before_the_parameter():
    out = site_extraction.restore_trise(EXTRACTED, "gyrat_site", 3)
    x2 = next(line for line in lines_of(out) if line.startswith("X2"))
    assert "w=5u l=1u trise={trise}" in x2
    assert not any(line.startswith("+") for line in out.splitlines())


def test_capacitors_are_kept_unchanged():
    out = site_extraction.restore_trise(EXTRACTED, "gyrat_site", 3)
    assert "Cw0 ret sense 1.2e-15" in out.splitlines()
    assert "Cw1 ret vss 3.2e-15" in out.splitlines()
    assert not any("trise" in line for line in out.splitlines() if line.startswith("C"))


def test_other_subcircuits_are_left_alone():
    other = ".subckt other a b\nX9 a a b b sg13_hv_nmos w=1u l=1u\n.ends other\n"
    out = site_extraction.restore_trise(other + EXTRACTED, "gyrat_site", 3)
    assert "X9 a a b b sg13_hv_nmos w=1u l=1u" in out.splitlines()
    assert out.count("trise={trise}") == 3


# FINGER COUNT
def test_schematic_fingers_count_ng():
    assert site_extraction.schematic_fingers(SCHEMATIC, "gyrat_site") == 3
    assert site_extraction.schematic_fingers(SCHEMATIC.replace("ng=2", "ng=8"), "gyrat_site") == 9


def test_schematic_without_mos_fails():
    with pytest.raises(site_extraction.ExtractionError):
        site_extraction.schematic_fingers(".subckt gyrat_site a b\nr1 a b 1k\n.ends\n", "gyrat_site")


# MISSING OR GARBLED INPUT
def test_wrong_device_count_fails():
    with pytest.raises(site_extraction.ExtractionError):
        site_extraction.restore_trise(EXTRACTED, "gyrat_site", 6)


def test_missing_subcircuit_fails():
    with pytest.raises(site_extraction.ExtractionError):
        site_extraction.restore_trise(EXTRACTED, "gyrat_core", 3)


def test_unterminated_subcircuit_fails():
    with pytest.raises(site_extraction.ExtractionError):
        site_extraction.restore_trise(EXTRACTED.replace(".ends gyrat_site\n", ""), "gyrat_site", 3)


def test_parameter_already_present_fails():
    with pytest.raises(site_extraction.ExtractionError):
        site_extraction.restore_trise(site_extraction.restore_trise(EXTRACTED, "gyrat_site", 3), "gyrat_site", 3)


def test_missing_file_fails(tmp_path):
    schematic = tmp_path / "site.spice"
    schematic.write_text(SCHEMATIC)
    assert site_extraction.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), str(schematic)]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_netlist(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(EXTRACTED)
    schematic = tmp_path / "site.spice"
    schematic.write_text(SCHEMATIC)
    assert site_extraction.main([str(source), str(tmp_path / "site" / "out.spice"), str(schematic)]) == 0
    assert (tmp_path / "site" / "out.spice").read_text().count("trise={trise}") == 3


def test_command_fails_when_the_layout_lacks_a_finger(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(EXTRACTED)
    schematic = tmp_path / "site.spice"
    schematic.write_text(SCHEMATIC.replace("ng=2", "ng=4"))
    assert site_extraction.main([str(source), str(tmp_path / "out.spice"), str(schematic)]) == 1
