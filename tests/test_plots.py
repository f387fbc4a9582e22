import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plots  # noqa: E402
from figures import FigureError  # noqa: E402


# COUNT TO DEGREES
def test_gradient_degrees_at_the_derived_points():
    # 0.5 mV per count over S = 1.163 mV/C at 27 C, 1.044 at -40 C and 1.300 at 125 C
    assert plots.gradient_degrees(23, 27.0) == pytest.approx(23 * 0.5 / 1.163, abs=1e-6)
    assert plots.gradient_degrees(23, 27.0) == pytest.approx(9.888, abs=1e-3)
    assert plots.gradient_degrees(-42, -40.0) == pytest.approx(-20.115, abs=1e-3)
    assert plots.gradient_degrees(40, 125.0) == pytest.approx(15.385, abs=1e-3)


def test_gradient_degrees_rejects_a_die_outside_the_range():
    with pytest.raises(FigureError):
        plots.gradient_degrees(10, 130.0)


# TRANSFER LOG
def transfer_log(skip=None, extra=""):
    lines = []
    for temp in (-40.0, 27.0, 125.0):
        for applied in range(-20, 21, 2):
            if (temp, applied) != skip:
                lines.append(f"transfer: tdie={temp:.1f} applied={applied:.1f} gradient={2 * applied}")
    return "\n".join(lines) + "\n" + extra + "failures = 0\nbenches/gradient_transfer.sv:115: $finish called\n"


def test_parse_transfer_reads_every_point():
    points = plots.parse_transfer(transfer_log())
    assert sorted(points) == [-40.0, 27.0, 125.0]
    assert points[27.0][0] == (-20.0, -40)
    assert points[125.0][-1] == (20.0, 40)
    assert all(len(pairs) == 21 for pairs in points.values())


@pytest.mark.parametrize("text", [
    "",
    transfer_log(skip=(27.0, 4)),
    transfer_log(extra="transfer: tdie=27.0 applied=4.0 gradient=seven\n"),
    transfer_log(extra="transfer: tdie=60.0 applied=4.0 gradient=8\n"),
    transfer_log(extra="FAIL reading at 27 C with 4 C applied (valid 0, overrange 1) at 1 ns\n"),
    transfer_log().replace("failures = 0", "failures = 1"),
    transfer_log().replace("failures = 0\n", ""),
])
def test_parse_transfer_rejects_missing_or_garbled_logs(text):
    with pytest.raises(FigureError):
        plots.parse_transfer(text)


def test_transfer_plot_needs_its_log(tmp_path):
    with pytest.raises(FigureError):
        plots.gradient_transfer(tmp_path / "gradient_transfer.log", tmp_path)


# SYSTEM BENCH CODES
SYSTEM_LOG = """system: run 1
seq: search t_ns=39503.4 site=A dither=0 code=262
seq: search t_ns=44503.4 site=A dither=1 code=263
seq: search t_ns=57503.4 site=B dither=0 code=260
seq: search t_ns=62503.4 site=B dither=1 code=261
seq: cal_done t_ns=63252.4 value=1
seq: search t_ns=76503.4 site=B dither=0 code=260
seq: search t_ns=81503.4 site=B dither=1 code=261
seq: search t_ns=94503.4 site=A dither=0 code=262
seq: search t_ns=99503.4 site=A dither=1 code=263
seq: reading t_ns=99752.4 p=B q=A gradient=0 reading=525 overrange=0
seq: done t_ns=102502.4
system: run 2
seq: search t_ns=40003.4 site=B dither=0 code=251
seq: search t_ns=45003.4 site=B dither=1 code=251
seq: search t_ns=58003.4 site=A dither=0 code=262
seq: search t_ns=63003.4 site=A dither=1 code=263
seq: reading t_ns=63252.4 p=B q=A gradient=19 reading=506 overrange=0
seq: done t_ns=63252.4
"""


def test_system_codes_pairs_searches_into_conversions():
    runs, calibrated = plots.system_codes(SYSTEM_LOG)
    assert calibrated == pytest.approx(63.2524)
    assert [c["site"] for c in runs[0]["conversions"]] == ["A", "B", "B", "A"]
    assert [c["code"] for c in runs[0]["conversions"]] == [525, 521, 521, 525]
    assert [c["code"] for c in runs[1]["conversions"]] == [502, 525]
    assert runs[1]["reading"]["gradient"] == 19
    assert runs[0]["length_us"] == pytest.approx(102.5024)
    assert runs[1]["length_us"] == pytest.approx(63.2524)


@pytest.mark.parametrize("text", [
    "",
    SYSTEM_LOG.replace("system: run 2\n", ""),
    SYSTEM_LOG.replace("code=251\nseq: search t_ns=58003.4", "code=2x1\nseq: search t_ns=58003.4"),
    SYSTEM_LOG.replace("seq: search t_ns=45003.4 site=B dither=1 code=251\n", ""),
    SYSTEM_LOG.replace("seq: cal_done t_ns=63252.4 value=1\n", ""),
    SYSTEM_LOG.replace("seq: reading t_ns=63252.4 p=B q=A gradient=19 reading=506 overrange=0\n", ""),
    SYSTEM_LOG.replace("seq: reading t_ns=63252.4", "seq reading t_ns=63252.4"),
])
def test_system_codes_rejects_missing_or_garbled_logs(text):
    with pytest.raises(FigureError):
        plots.system_codes(text)


def test_codes_plot_needs_a_run_folder(tmp_path):
    with pytest.raises(FigureError):
        plots.calibration_codes(tmp_path / "spec", tmp_path)
    (tmp_path / "spec" / "system" / "tt").mkdir(parents=True)
    with pytest.raises(FigureError):
        plots.calibration_codes(tmp_path / "spec", tmp_path)
