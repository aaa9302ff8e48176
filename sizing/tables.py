#!/usr/bin/env python3
# =====================================================================
# tables.py   gm/ID and delay tables from the PDK models
# =====================================================================
"""Generate the sizing tables in build/tables/ with ngspice.

gmid_CORNER.csv holds, for nfet_01v8 and pfet_01v8 at W = 1 um and
several L, the current density, gm/ID, intrinsic gain and transit
frequency against VGS at |VDS| = VDD/2. delay_CORNER.csv holds the
fan-out-of-4 delay of a unit inverter and the delay of one inverter per
femtofarad of extra load. Run `make tables`; the tables are not
committed.
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": ("tt", 1.80, 27),
    "ss_cold": ("ss", 1.60, -20),
    "ss_hot": ("ss", 1.60, 85),
    "fs_cold": ("fs", 1.60, -20),
    "sf_hot": ("sf", 1.95, 85),
}
LENGTHS = [0.15, 0.25, 0.5, 1.0, 2.0]
SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def library(process):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    return f".lib {root}/libs.tech/combined/sky130.lib.spice {process}"


def gmid_deck(process, vdd, temp, length):
    half = vdd / 2
    return f"""* gm/ID sweep, L = {length} um
{library(process)}
.temp {temp}
Vdn dn 0 {half}
Vgn gn 0 0
XN dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l={length} ad=0.29 as=0.29 pd=2.58 ps=2.58
Vdp dp 0 {half}
Vgp gp 0 {vdd}
Vsp sp 0 {vdd}
XP dp gp sp sp sky130_fd_pr__pfet_01v8 w=1 l={length} ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
save @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm]
+ @m.xn.msky130_fd_pr__nfet_01v8[gds] @m.xn.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm]
+ @m.xp.msky130_fd_pr__pfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[cgg]
dc Vgn 0 {vdd} 0.01
set wr_singlescale
wrdata nfet.data @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm]
+ @m.xn.msky130_fd_pr__nfet_01v8[gds] @m.xn.msky130_fd_pr__nfet_01v8[cgg]
dc Vgp {vdd} 0 -0.01
wrdata pfet.data @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm]
+ @m.xp.msky130_fd_pr__pfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[cgg]
quit
.endc
.end
"""


def delay_deck(process, vdd, temp):
    inverter = """.subckt unit_inverter a y vdd
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN y a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends"""
    fanout = "\n".join(f"XL{index} y yl{index} vdd unit_inverter" for index in range(4))
    return f"""* inverter delay
{library(process)}
.temp {temp}
{inverter}
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n 50p 50p 4n 8n)
XS in a vdd unit_inverter
XD a y vdd unit_inverter
{fanout}
XC a yc vdd unit_inverter
XCL yc 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.control
tran 2p 9n
meas tran fo4_rise trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1
meas tran fo4_fall trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
meas tran load_rise trig v(a) val={vdd / 2} fall=1 targ v(yc) val={vdd / 2} rise=1
echo "$&fo4_rise $&fo4_fall $&load_rise" > delay.data
quit
.endc
.end
"""


def simulate(folder, text):
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")


def device_rows(path, length, sign):
    table = np.loadtxt(path, ndmin=2)
    vgs, current, gm, gds, cgg = (table[:, column] for column in range(5))
    current = np.abs(current)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(current > 0, gm / current, np.nan)
        gain = np.where(gds > 0, gm / gds, np.nan)
        ft = np.where(cgg > 0, gm / (2 * np.pi * np.abs(cgg)), np.nan)
    return [(length, sign * value, i, g, a, f) for value, i, g, a, f in zip(vgs, current, gm_id, gain, ft)]


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path("build/tables")
    out.mkdir(parents=True, exist_ok=True)
    for corner, (process, vdd, temp) in CORNERS.items():
        rows = {"nfet": [], "pfet": []}
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(scratch)
            for length in LENGTHS:
                simulate(folder, gmid_deck(process, vdd, temp, length))
                rows["nfet"] += device_rows(folder / "nfet.data", length, 1)
                rows["pfet"] += device_rows(folder / "pfet.data", length, -1)
            simulate(folder, delay_deck(process, vdd, temp))
            fo4_rise, fo4_fall, load_rise = (float(value) for value in (folder / "delay.data").read_text().split())
        with open(out / f"gmid_{corner}.csv", "w") as table:
            table.write("device,l_um,vgs_v,id_a_per_um,gm_id_per_v,gain,ft_hz\n")
            for device, device_rows_ in rows.items():
                for row in device_rows_:
                    table.write(f"{device}," + ",".join(f"{value:.6g}" for value in row) + "\n")
        with open(out / f"delay_{corner}.csv", "w") as table:
            table.write("fo4_rise_s,fo4_fall_s,rise_into_50ff_s\n")
            table.write(f"{fo4_rise:.6g},{fo4_fall:.6g},{load_rise:.6g}\n")
        print(f"{corner}: FO4 {0.5 * (fo4_rise + fo4_fall) * 1e12:.1f} ps")


if __name__ == "__main__":
    main(sys.argv)
