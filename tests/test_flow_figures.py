import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import flow_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

SESSION = """OpenROAD banner
[INFO ORD-0030] Using 1 thread(s).
worst slack max 97.7350
worst slack min 0.3729
Startpoint: rst_n (input port clocked by clk)
"""


# SLACK
def test_slack_known_answer():
    slack = flow_figures.parse_slack(SESSION)
    assert slack == {"setup": pytest.approx(97.735), "hold": pytest.approx(0.3729)}


def test_negative_slack_is_kept():
    text = SESSION.replace("min 0.3729", "min -0.0421")
    assert flow_figures.parse_slack(text)["hold"] == pytest.approx(-0.0421)


@pytest.mark.parametrize("text", [
    SESSION.replace("worst slack min 0.3729\n", ""),
    SESSION.replace("0.3729", "0.37x"),
    SESSION.replace("worst slack min", "worst slack minimum"),
    SESSION.replace("0.3729", "INF"),
    SESSION + "worst slack max 1.0\n",
    SESSION + "[WARNING STA-0363] pin 'x' not found.\n",
    SESSION + "Warning: There are 4 unconstrained endpoints.\n",
    "",
])
def test_slack_garbled_or_missing_fails(text):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.parse_slack(text)


# WORST CORNER
def test_worst_in_both_orders():
    slow = {"setup": 1.5, "hold": 0.40}
    fast = {"setup": 3.0, "hold": 0.07}
    for per_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        result = flow_figures.worst(per_corner)
        assert result["setup"] == (1.5, "slow")
        assert result["hold"] == (0.07, "fast")


def test_no_corner_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.worst({})


# DRC REPORT
# flow_drc_two.rpt was written by drt::check_drc on a copy of 6_final.odb in which one cell had
# been moved 0.48 um onto its neighbour.
def test_drc_report_from_the_checker():
    assert flow_figures.parse_drc((CASES / "flow_drc_two.rpt").read_text()) == 2


def test_empty_drc_report_is_clean():
    assert flow_figures.parse_drc("") == 0


@pytest.mark.parametrize("cut", [
    lambda lines: lines[:-1],
    lambda lines: lines[1:],
    lambda lines: lines + ["Total violations 0"],
    lambda lines: [lines[0], lines[2], lines[1]] + lines[3:],
])
def test_garbled_drc_report_fails(cut):
    lines = (CASES / "flow_drc_two.rpt").read_text().splitlines()
    with pytest.raises(flow_figures.FlowError):
        flow_figures.parse_drc("\n".join(cut(lines)))


# MISSING FLOW OUTPUT
def test_missing_database_fails(tmp_path):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.measure(tmp_path, tmp_path, tmp_path / "none.sdc", 1)


def test_missing_router_report_fails(tmp_path):
    for name in ("6_final.odb", "6_final.spef"):
        (tmp_path / name).write_text("")
    sdc = tmp_path / "flow.sdc"
    sdc.write_text("")
    with pytest.raises(flow_figures.FlowError, match="5_route_drc.rpt"):
        flow_figures.measure(tmp_path, tmp_path, sdc, 1)
