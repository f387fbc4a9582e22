#!/usr/bin/env python3
"""Solve the core loop at each process corner and temperature and write the design table.

The loop equations are solved by ngspice on the kit's own models (operating point, a site-only
trise step, a whole-die step and a loop-gain probe at M1's gate), and L is also evaluated from
the closed form with the operating point's gm and gmb. A whole-die sweep at each corner gives
the bow of VO1 and the curvature of ln I2. With --notes the tables replace the marked block of
the design notes; otherwise they go to stdout.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {"tt": ("tt", "typ", 3.3), "ss": ("ss", "wcs", 2.97), "ff": ("ff", "bcs", 3.63)}
TEMPS = (-40, 27, 125)
WIRE_OHMS = 200.0
MIRROR = 2.0
SHARE_UNITS = len(re.findall(r"^xms_o\d+ ", (ROOT / "circuits/gyrat_core.spice").read_text(), re.M))
BEGIN = "<!-- loop table: written by tools/loop_table.py -->"
END = "<!-- end of loop table -->"

HEADER = """loop table
.lib {models}/cornerMOShv.lib mos_{process}
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{res}
.include {root}/circuits/gyrat_core.spice
.include {root}/circuits/gyrat_site.spice
.param trs=0 trd=0
vdda vdda 0 {vdd}
ven en 0 {vdd}
vsa sela 0 {vdd}
vsb selb 0 0
vsc selc 0 0
vsd seld 0 0
xc vdda 0 en sela selb selc seld sa sb sc sd vo1 vo2 g1 vpb vpc gyrat_core
vinj g1 vo2 dc 0 ac 1
rws sa sx {wire}
cws sx 0 200f
xs sx rx 0 gyrat_site trise={{trs}}
rwr rx 0 {wire}
"""

# operating point, loop gain, M3's own slope at the loop current, site-only and whole-die steps
POINT = HEADER + """id 0 dd {{i2}}
xd dd dd 0 0 sg13_hv_nmos {m3} trise={{trd}}
.param i2=1u
.control
set num_threads=1
option temp={temp}
op
echo "i2 = $&@n.xs.xm3.nsg13_hv_nmos[ids]"
echo "i1 = $&@n.xc.xm1.nsg13_hv_nmos[ids]"
echo "vo1 = $&v(vo1)"
echo "vo2 = $&v(vo2)"
echo "gm1 = $&@n.xc.xm1.nsg13_hv_nmos[gm]"
echo "gmb1 = $&@n.xc.xm1.nsg13_hv_nmos[gmb]"
echo "vds1 = $&@n.xc.xm1.nsg13_hv_nmos[vds]"
echo "vdsat1 = $&@n.xc.xm1.nsg13_hv_nmos[vdss]"
echo "vdeg = $&v(xc.ndeg)"
echo "ideg = $&@n.xc.xm1_bias.nsg13_hv_nmos[ids]"
echo "gm2 = $&@n.xc.xm2.nsg13_hv_nmos[gm]"
echo "gmb2 = $&@n.xc.xm2.nsg13_hv_nmos[gmb]"
echo "gm3 = $&@n.xs.xm3.nsg13_hv_nmos[gm]"
echo "rsw = $&@n.xc.xsa.nsg13_hv_nmos[gds]"
echo "ir = $&@n.xc.xmr.nsg13_hv_nmos[ids]"
echo "gmr = $&@n.xc.xmr.nsg13_hv_nmos[gm]"
echo "idd = $&@n.xc.xmd.nsg13_hv_nmos[ids]"
echo "gmd = $&@n.xc.xmd.nsg13_hv_nmos[gm]"
let dv = v(xc.gd) - v(xc.gr)
echo "dv = $&dv"
echo "ishare = $&@n.xc.xms_o1.nsg13_hv_pmos[ids]"
set i2now = "$&@n.xs.xm3.nsg13_hv_nmos[ids]"
ac dec 5 1 1e9
let t = -v(vo2)/v(g1)
let tdb = db(t)
let tre = real(t)
meas ac ldc find tdb at=1
meas ac lre find tre at=1
echo "loop_db = $&ldc"
echo "loop_re = $&lre"
alterparam i2 = $i2now
reset
option temp={temp}
op
echo "vd0 = $&v(dd)"
echo "vs0 = $&v(vo1)"
echo "is0 = $&@n.xs.xm3.nsg13_hv_nmos[ids]"
alterparam trs = 1
alterparam trd = 1
reset
option temp={temp}
op
echo "vd1 = $&v(dd)"
echo "vs1 = $&v(vo1)"
echo "is1 = $&@n.xs.xm3.nsg13_hv_nmos[ids]"
alterparam trs = 0
alterparam trd = 0
alterparam i2 = 1u
reset
option temp={temp2}
op
echo "vdie = $&v(vo1)"
.endc
.end
"""

# whole-die sweep for the bow and the curvature of ln I2
SWEEP = HEADER + """.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
dc temp -40 125 5
wrdata sweep_{corner}.txt v(vo1) v(rx)
.endc
.end
"""

NEEDED = ("i2 i1 vo1 vo2 gm1 gmb1 vds1 vdsat1 vdeg ideg gm2 gmb2 gm3 rsw ir gmr idd gmd dv ishare loop_db "
          "loop_re vd0 vs0 is0 vd1 vs1 is1 vdie").split()


def site_device():
    site = (ROOT / "circuits/gyrat_site.spice").read_text()
    match = re.search(r"^xm3 \S+ \S+ \S+ \S+ sg13_hv_nmos ((?:\S+=\S+ )*?)trise=", site, re.M)
    if not match:
        raise SystemExit("loop_table: no M3 size found in gyrat_site.spice")
    return match[1].strip()


def ngspice(deck, path, workdir):
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=workdir, env=env,
                          timeout=300)


def run_point(corner, temp, workdir):
    process, res, vdd = CORNERS[corner]
    deck = POINT.format(models=MODELS, process=process, res=res, root=ROOT, vdd=vdd, wire=WIRE_OHMS,
                        m3=site_device(), temp=temp, temp2=temp + 1)
    out = ngspice(deck, Path(workdir) / f"loop_{corner}_{temp}.sp", workdir)
    values = {}
    for line in out.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            values[found[1]] = float(found[2])
    missing = [name for name in NEEDED if name not in values]
    if out.returncode or missing:
        raise SystemExit(f"loop_table: {corner} {temp} C failed (missing {missing}):\n"
                         f"{out.stdout[-2000:]}{out.stderr[-2000:]}")
    return values


def run_sweep(corner, workdir):
    process, res, vdd = CORNERS[corner]
    deck = SWEEP.format(models=MODELS, process=process, res=res, root=ROOT, vdd=vdd, wire=WIRE_OHMS,
                        corner=corner)
    out = ngspice(deck, Path(workdir) / f"sweep_{corner}.sp", workdir)
    table = Path(workdir) / f"sweep_{corner}.txt"
    if out.returncode or not table.is_file():
        raise SystemExit(f"loop_table: {corner} sweep failed:\n{out.stdout[-2000:]}{out.stderr[-2000:]}")
    rows = [[float(word) for word in line.split()] for line in table.read_text().splitlines() if line.strip()]
    if len(rows) < 30 or any(len(row) != 3 for row in rows):
        raise SystemExit(f"loop_table: {corner} sweep wrote {len(rows)} unreadable rows")
    return rows


def polyfit(xs, ys, degree):
    """Least-squares polynomial coefficients, lowest order first."""
    size = degree + 1
    matrix = [[sum(x ** (i + j) for x in xs) for j in range(size)] for i in range(size)]
    vector = [sum(y * x ** i for x, y in zip(xs, ys)) for i in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda row: abs(matrix[row][col]))
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        vector[col], vector[pivot] = vector[pivot], vector[col]
        for row in range(size):
            if row != col:
                factor = matrix[row][col] / matrix[col][col]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[col])]
                vector[row] -= factor * vector[col]
    return [vector[i] / matrix[i][i] for i in range(size)]


def sweep_figures(rows):
    """Bow of VO1 from its best-fit line (mV), Sdie of that line, and ln I2's shape in x."""
    temps = [row[0] for row in rows]
    vo1 = [row[1] * 1e3 for row in rows]
    offset, slope = polyfit(temps, vo1, 1)
    bow = max(abs(v - offset - slope * t) for t, v in zip(temps, vo1))
    xs = [(t - 42.5) / 82.5 for t in temps]
    _, linear, square = polyfit(xs, [math.log(row[2] / WIRE_OHMS) for row in rows], 2)
    return bow, -slope, linear, square


def decibels(sign, level):
    """Loop gain in dB, marked when the loop is net negative feedback at low frequency (L < 0)."""
    return f"{level:.1f}" + (" (neg)" if sign < 0 else "")


def table_row(corner, temp, v):
    dvgs = v["vd0"] - v["vd1"]                      # |dVGS3/dT| at fixed current, V/K
    site_slope = v["vs0"] - v["vs1"]               # S, V/K
    die_slope = v["vo1"] - v["vdie"]               # Sdie, V/K
    eta = v["gmb2"] / v["gm2"]
    rdeg = v["vdeg"] / (v["i1"] + v["ideg"])
    # M1 and its bias copy share rdeg, so each sees twice its own current through it
    gm1 = v["gm1"] / (1 + 2 * (v["gm1"] + v["gmb1"]) * rdeg)
    rsw = 1 / v["rsw"] if v["rsw"] > 0 else float("inf")
    # the share follows I1 with the opposite sign once dV exceeds n*Ut, which lowers the mirror's gain
    share = SHARE_UNITS * abs(v["ishare"])
    mirror = MIRROR + share / v["i1"] * v["gmr"] / v["ir"] * (v["idd"] / v["gmd"] - v["dv"])
    loop = mirror * gm1 * (1 / v["gm2"] + (1 + eta) * (1 / v["gm3"] + rsw + 2 * WIRE_OHMS))
    gain = site_slope / dvgs
    site_i2 = 100 * (v["is1"] - v["is0"]) / v["is0"]
    return (f"| {corner} | {temp} | {v['i2']*1e6:.3f} | {site_i2:+.2f} | {decibels(-v['loop_re'], v['loop_db'])} | "
            f"{decibels(loop, 20 * math.log10(abs(loop)))} | {gain:.3f} | {site_slope*1e3:.3f} | {die_slope*1e3:.3f} | "
            f"{v['vds1']:.2f} / {v['vdsat1']:.2f} | {v['vo1']:.4f} |")


def tables(corners, workdir):
    lines = ["| process | T (C) | I2 (uA) | I2 site step (%/K) | L sim (dB) | L eq (dB) | k | S (mV/C) | "
             "Sdie (mV/C) | M1 VDS / VDSAT (V) | VO1 (V) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    typical_s27 = None
    shapes = {}
    for corner in corners:
        for temp in TEMPS:
            values = run_point(corner, temp, workdir)
            if corner == "tt" and temp == 27:
                typical_s27 = (values["vs0"] - values["vs1"]) * 1e3
            lines.append(table_row(corner, temp, values))
        shapes[corner] = sweep_figures(run_sweep(corner, workdir))
    lines += ["", "| process | bow (mV) | bow (C at typical S, 27 C) | Sdie, best-fit line (mV/C) | "
              "ln I2 linear b | ln I2 square c | curvature c + b^2/2 | n*Ut*ln I2 square (mV) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, (bow, sdie, linear, square) in shapes.items():
        bow_c = f"{bow / typical_s27:.2f}" if typical_s27 else "n/a"
        # square coefficient, in x, of the weak-inversion shift n*Ut*ln(I2) with n = 1.3
        shift = 1.3 * 8.617e-2 * (315.65 * square + 82.5 * linear)
        lines.append(f"| {corner} | {bow:.2f} | {bow_c} | {sdie:.3f} | {linear:.3f} | {square:.3f} | "
                     f"{square + linear * linear / 2:.3f} | {shift:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--notes", help="design notes whose marked block is replaced")
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as workdir:
        osdi = MODELS.parent / "osdi"
        Path(workdir, ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted(osdi.glob("*.osdi"))))
        text = tables(args.corners.split(","), workdir)
    if not args.notes:
        print(text)
        return 0
    notes = Path(args.notes)
    body = notes.read_text()
    if body.count(BEGIN) != 1 or body.count(END) != 1 or body.index(BEGIN) > body.index(END):
        raise SystemExit(f"loop_table: {notes} has no single marked block for the table")
    head, rest = body.split(BEGIN)
    _, tail = rest.split(END)
    notes.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
