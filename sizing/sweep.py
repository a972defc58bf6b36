#!/usr/bin/env python3
"""Sweep the kit's devices and an inverter, and write the sizing tables (devices.csv, fo4.csv)."""

import argparse
import csv
import multiprocessing
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# CORNERS
CORNERS = {
    "typical": ("TT", 0.70, 25),
    "slow": ("SS", 0.665, 125),
    "fast": ("FF", 0.735, -40),
}
FLAVOURS = ("rvt", "lvt", "slvt")
FINS = (1, 2, 4, 8, 16)
LOADS_FF = (0.0, 1.0, 2.0, 4.0, 8.0, 16.0)
VGS_STEP = 0.025


def spiceinit(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "HOME": str(folder)})
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice hung on {name}:\n{text.splitlines()[0]}")
    log = done.stdout + done.stderr
    if done.returncode != 0 or "rror" in log.replace("Warning", ""):
        raise RuntimeError(f"ngspice failed on {name}:\n{log[-2000:]}")
    return log


# DEVICE SWEEP
def device_rows(folder, corner):
    process, vdd, temp = CORNERS[corner]
    rows = []
    for polarity in ("nmos", "pmos"):
        for flavour in FLAVOURS:
            sign = 1 if polarity == "nmos" else -1
            points = np.round(np.arange(0.1, vdd + 1e-9, VGS_STEP), 4)
            lines = [f"* {polarity}_{flavour} at {corner}",
                     f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{process}.pm",
                     f".temp {temp}",
                     f"vd d 0 {sign * vdd / 2}",
                     "vg g 0 0",
                     f"N1 d g 0 0 {polarity}_{flavour} l=20n nfin=1",
                     ".control",
                     "set wr_singlescale", "set wr_vecnames",
                     "let out = vector(0)"]
            for vgs in points:
                lines += [f"alter vg dc = {sign * vgs}", "op",
                          f"echo {vgs} $&@n1[ids] $&@n1[gm] $&@n1[cgg] $&@n1[gds] $&@n1[vth] >> table.txt"]
            lines += [".endc", ".end", ""]
            table = folder / "table.txt"
            table.unlink(missing_ok=True)
            ngspice(folder, "device", "\n".join(lines))
            for line in table.read_text().split("\n"):
                if not line.strip():
                    continue
                vgs, ids, gm, cgg, gds, vth = (float(word) for word in line.split())
                ids, gm, cgg, gds = abs(ids), abs(gm), abs(cgg), abs(gds)
                rows.append({
                    "corner": corner, "device": f"{polarity}_{flavour}", "vgs": vgs, "vds": vdd / 2,
                    "id_ua_per_fin": ids * 1e6, "gm_us_per_fin": gm * 1e6, "gm_id": gm / ids,
                    "gm_gds": gm / gds if gds else float("inf"), "cgg_af_per_fin": cgg * 1e18,
                    "ft_ghz": gm / (2 * np.pi * cgg) / 1e9, "vth": abs(vth),
                })
    return rows


# INVERTER DELAY
def fo4_rows(folder, corner):
    process, vdd, temp = CORNERS[corner]
    rows = []
    for flavour in FLAVOURS:
        for fins in FINS:
            for load in LOADS_FF:
                text = f"""* inverter {flavour} nfin={fins} load={load}f at {corner}
.include {PDK_ROOT}/asap7/models/ngspice/7nm_{process}.pm
.temp {temp}
.subckt inv a y vdd nf=1
N1 y a 0 0 nmos_{flavour} l=20n nfin={{nf}}
N2 y a vdd vdd pmos_{flavour} l=20n nfin={{nf}}
.ends
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 20p 20p 20p 800p 1600p)
x0 in a vdd inv nf={fins}
x1 a y vdd inv nf={fins}
x2 y z1 vdd inv nf={fins}
x3 y z2 vdd inv nf={fins}
x4 y z3 vdd inv nf={fins}
x5 y z4 vdd inv nf={fins}
cl y 0 {load}f
.nodeset v(a)={vdd} v(y)=0 v(z1)={vdd} v(z2)={vdd} v(z3)={vdd} v(z4)={vdd}
.tran 0.5p 1700p 0 0.5p
.meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
.meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1
.end
"""
                log = ngspice(folder, "fo4", text)
                found = {}
                for line in log.split("\n"):
                    words = line.split()
                    if len(words) >= 3 and words[0] in ("tphl", "tplh") and words[1] == "=":
                        found[words[0]] = float(words[2])
                if len(found) != 2:
                    raise RuntimeError(f"inverter {flavour} {fins} {load}: measures missing")
                rows.append({"corner": corner, "flavour": flavour, "nfin": fins, "extra_load_ff": load,
                             "tphl_ps": found["tphl"] * 1e12, "tplh_ps": found["tplh"] * 1e12,
                             "tpd_ps": (found["tphl"] + found["tplh"]) / 2 * 1e12})
    return rows


def sweep_corner(corner):
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        spiceinit(folder)
        return device_rows(folder, corner), fo4_rows(folder, corner)


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=HERE)
    args = parser.parse_args()
    with multiprocessing.Pool(len(CORNERS)) as pool:
        results = pool.map(sweep_corner, CORNERS)
    devices = [row for rows, _ in results for row in rows]
    inverters = [row for _, rows in results for row in rows]
    write(args.out / "devices.csv", devices)
    write(args.out / "fo4.csv", inverters)


if __name__ == "__main__":
    main()
