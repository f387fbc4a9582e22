import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
ROWS = [
    {"name": "startup_settle", "figure": "startup.settle_us", "max": 20, "unit": "us", "about": "Settling"},
    {"name": "gradient_mismatch", "figure": "system.gradient_c", "min": 8, "max": 12, "unit": "C",
     "about": "Gradient with mismatch", "corners": ["tt"]},
    {"name": "setup_slack", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns", "about": "Setup slack",
     "corners": ["tt"]},
]


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return datasheet.read_values(path)


def test_each_corner_in_its_column(tmp_path):
    found = values(tmp_path, "startup_settle,tt,4.25,us,schematic\nstartup_settle,ss_cold,4.94,us,schematic\n"
                             "startup_settle,ff_hot,3.34,us,schematic\n")
    line = datasheet.table(ROWS[:1], found).splitlines()[2]
    assert line.startswith("| Settling | at most 20 us | 4.25 us | 4.94 us | 3.34 us | startup |")


def test_sample_range_in_both_orders(tmp_path):
    for order in ("9.93,10.5", "10.5,9.93"):
        first, second = order.split(",")
        found = values(tmp_path, f"gradient_mismatch,tt sample 1,{first},C,schematic\n"
                                 f"gradient_mismatch,tt sample 2,{second},C,schematic\n")
        line = datasheet.table(ROWS[1:2], found).splitlines()[2]
        assert "| 9.93 to 10.5 C (2 samples) |  |  |" in line
        assert "| 8 to 12 C |" in line


def test_missing_corner_and_lower_limit(tmp_path):
    found = values(tmp_path, "startup_settle,tt,4.25,us,schematic\nsetup_slack,tt,97.7,ns,configured\n")
    lines = datasheet.table(ROWS[:1] + ROWS[2:], found).splitlines()
    assert "| 4.25 us | no figure | no figure |" in lines[2]
    assert "| Setup slack | at least 0 ns | 97.7 ns |  |  | flow | routed layout |  |" == lines[3]


def test_garbled_value_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        values(tmp_path, "startup_settle,tt,fast,us,schematic\n")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        values(tmp_path, "startup_settle,nokit_corner,4.25,us,schematic\n")


def test_short_line_and_missing_file_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        values(tmp_path, "startup_settle,tt,4.25\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "absent.csv")


def test_unknown_bench_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table([{"name": "x", "figure": "other.x", "max": 1}], {})


def test_document_keeps_other_lines(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"intro\n{datasheet.BEGIN}\nold\n{datasheet.END}\nafter\n")
    datasheet.write(document, ["run one", "run two"], "| new |")
    text = document.read_text()
    assert text.startswith("intro\n") and text.endswith("after\n")
    assert "old" not in text and "1. run one\n2. run two" in text and "| new |" in text
    document.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write(document, ["run one"], "| new |")


def test_two_figures_at_one_corner_in_printed_order(tmp_path):
    found = values(tmp_path, "startup_settle,tt,4.25,us,schematic\nstartup_settle,tt,0.0,us,schematic\n")
    line = datasheet.table(ROWS[:1], found).splitlines()[2]
    assert "| 4.25 us, 0 us | no figure |" in line


def test_later_run_replaces_a_row_whole(tmp_path):
    first = values(tmp_path, "startup_settle,tt,4.25,us,schematic\nstartup_settle,ff_hot,3.34,us,schematic\n"
                             "setup_slack,tt,97.7,ns,configured\n")
    second = values(tmp_path, "startup_settle,ss_cold,4.94,us,schematic\n")
    lines = datasheet.table(ROWS[:1] + ROWS[2:], datasheet.merge([first, second])).splitlines()
    assert "| no figure | 4.94 us | no figure |" in lines[2] and lines[2].endswith("| 2 |")
    assert lines[3].endswith("| 1 |")


def test_mismatch_row_at_the_typical_corner_alone(tmp_path):
    row = {"name": "offset_drift", "figure": "linearity.offset_drift_c", "max": 0.1, "unit": "C", "samples": 5,
           "about": "Drift"}
    found = values(tmp_path, "offset_drift,tt sample 1,0.0316,C,schematic\noffset_drift,tt sample 2,0.0789,C,schematic\n")
    line = datasheet.table([row], found).splitlines()[2]
    assert "| 0.0316 to 0.0789 C (2 samples) |  |  |" in line


def test_unmet_figure_marked_and_unrounded(tmp_path):
    row = {"name": "site_slope_error", "figure": "linearity.slope_error_abs_pct", "max": 4, "unit": "%",
           "about": "Slope"}
    found = values(tmp_path, "site_slope_error,tt,0.404,%,x\nsite_slope_error,ss_cold,3.999,%,x\n"
                             "site_slope_error,ff_hot,4.01269,%,x\n")
    line = datasheet.table([row], found).splitlines()[2]
    assert "| 0.404 % | 4.00 % | **4.01269 % (unmet)** |" in line


def test_unmet_sample_and_lower_limit_in_both_orders(tmp_path):
    for order in ("7.95,10.5", "10.5,7.95"):
        first, second = order.split(",")
        found = values(tmp_path, f"gradient_mismatch,tt sample 1,{first},C,x\n"
                                 f"gradient_mismatch,tt sample 2,{second},C,x\n")
        line = datasheet.table(ROWS[1:2], found).splitlines()[2]
        assert "| **7.95 C (unmet)** to 10.5 C (2 samples) |" in line


def test_corners_come_from_the_configuration(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typical"\n\n[[corner]]\nname = "cold"\n\n'
                      '[[spec]]\nname = "startup_settle"\nfigure = "startup.settle_us"\nmax = 20\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n')
    assert datasheet.load_corners(config) == ("typical", "cold")
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "startup_settle,cold,4.94,us,x\n")
    found = datasheet.read_values(path, ("typical", "cold"))
    lines = datasheet.table(datasheet.load_rows(config), found, ("typical", "cold")).splitlines()
    assert lines[0].startswith("| Parameter | Limit | typical | cold | Bench |")
    assert "| no figure | 4.94  |" in lines[2]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)
    config.write_text("")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_corners(config)
