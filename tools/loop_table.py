#!/usr/bin/env python3
"""Solve the core loop at each process corner and temperature and print the design table.

The loop equations are solved by ngspice on the kit's own models (operating point, a site-only
trise step, a whole-die step and a Middlebrook loop-gain probe at M1's gate), and L is also
evaluated from the closed form with the operating point's gm and gmb. Writes markdown to stdout.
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

DECK = """loop table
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
id 0 dd {{i2}}
xd dd dd 0 0 sg13_hv_nmos w={w3} l={l3} trise={{trd}}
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
echo "vdeg = $&v(xc.ndeg)"
echo "gm2 = $&@n.xc.xm2.nsg13_hv_nmos[gm]"
echo "gmb2 = $&@n.xc.xm2.nsg13_hv_nmos[gmb]"
echo "gm3 = $&@n.xs.xm3.nsg13_hv_nmos[gm]"
echo "rsw = $&@n.xc.xsa.nsg13_hv_nmos[gds]"
set i2now = "$&@n.xs.xm3.nsg13_hv_nmos[ids]"
ac dec 5 1 1e9
let t = -v(vo2)/v(g1)
let tdb = db(t)
meas ac ldc find tdb at=1
meas ac lpk max tdb
echo "loop_db = $&ldc"
echo "loop_peak_db = $&lpk"
alterparam i2 = $i2now
reset
option temp={temp}
op
echo "vd0 = $&v(dd)"
echo "vs0 = $&v(vo1)"
alterparam trs = 1
alterparam trd = 1
reset
option temp={temp}
op
echo "vd1 = $&v(dd)"
echo "vs1 = $&v(vo1)"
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


def run(corner, temp, workdir):
    process, res, vdd = CORNERS[corner]
    site = (ROOT / "circuits/gyrat_site.spice").read_text()
    match = re.search(r"xm3 .* w=(\S+) l=(\S+)", site)
    if not match:
        raise SystemExit("loop_table: no M3 size found in gyrat_site.spice")
    deck = DECK.format(models=MODELS, process=process, res=res, root=ROOT, vdd=vdd, wire=WIRE_OHMS,
                       w3=match[1], l3=match[2], temp=temp, temp2=temp + 1)
    path = Path(workdir) / f"loop_{corner}_{temp}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=workdir, env=env, timeout=300)
    values = {}
    for line in out.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            values[found[1]] = float(found[2])
    need = "i2 i1 vo1 vo2 gm1 gmb1 vdeg gm2 gmb2 gm3 rsw loop_db loop_peak_db vd0 vs0 vd1 vs1 vdie".split()
    missing = [name for name in need if name not in values]
    if out.returncode or missing:
        raise SystemExit(f"loop_table: {corner} {temp} C failed (missing {missing}):\n{out.stdout[-2000:]}{out.stderr[-2000:]}")
    return values


def table_row(corner, temp, v):
    dvgs = v["vd0"] - v["vd1"]                      # |dVGS3/dT| at fixed current, V/K
    site_slope = v["vs0"] - v["vs1"]               # S, V/K
    die_slope = v["vo1"] - v["vdie"]               # Sdie, V/K
    eta = v["gmb2"] / v["gm2"]
    rdeg = v["vdeg"] / v["i1"]
    gm1 = v["gm1"] / (1 + (v["gm1"] + v["gmb1"]) * rdeg)
    rsw = 1 / v["rsw"] if v["rsw"] > 0 else float("inf")
    loop = MIRROR * gm1 * (1 / v["gm2"] + (1 + eta) * (1 / v["gm3"] + rsw + 2 * WIRE_OHMS))
    gain = site_slope / dvgs
    return (f"| {corner} | {temp} | {v['i2']*1e6:.3f} | {v['loop_db']:.1f} | {20 * math.log10(loop):.1f} | "
            f"{gain:.3f} | {site_slope*1e3:.3f} | {die_slope*1e3:.3f} | {v['vo1']:.4f} | {v['vo2']:.3f} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff")
    args = parser.parse_args()
    print("| process | T (C) | I2 (uA) | L sim (dB) | L eq (dB) | k | S (mV/C) | Sdie (mV/C) | VO1 (V) | VO2 (V) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    with tempfile.TemporaryDirectory() as workdir:
        osdi = MODELS.parent / "osdi"
        Path(workdir, ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted(osdi.glob("*.osdi"))))
        for corner in args.corners.split(","):
            for temp in TEMPS:
                print(table_row(corner, temp, run(corner, temp, workdir)), flush=True)


if __name__ == "__main__":
    sys.exit(main())
