#!/usr/bin/env python3
"""Run sweep.sp at every process and temperature and write gm/ID tables and a plot."""
import concurrent.futures
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
OUT = ROOT / "build" / "gmid"
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)
WIDTH_UM = 2.0
THERMAL_VOLTAGE = {-40: 0.02009, 27: 0.02585, 85: 0.03085}
DEVICES = [  # column group order in sweep.txt
    ("nfet_01v8", 0.15), ("nfet_01v8", 0.5), ("nfet_01v8", 1.0),
    ("nfet_01v8_lvt", 0.15), ("nfet_01v8_lvt", 0.5),
    ("pfet_01v8", 0.15), ("pfet_01v8", 0.5), ("pfet_01v8", 1.0),
]


def run(process, temp):
    folder = OUT / f"{process}_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(f"gm/ID sweep {process} {temp} C\n.lib {LIB} {process}\n.temp {temp}\n"
                    f".include {HERE / 'sweep.sp'}\n.end\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    data = folder / "sweep.txt"
    if result.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed at {process} {temp} C:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return process, temp, numpy.loadtxt(data, skiprows=1)


def rows(process, temp, table):
    vgs = table[:, 0]
    for index, (device, length) in enumerate(DEVICES):
        block = table[:, 1 + 4 * index: 5 + 4 * index]
        current, gm, gds, cgg = numpy.abs(block.T)
        gm_id = gm / numpy.maximum(current, 1e-18)
        # slope factor from the weak-inversion plateau, then the EKV inversion coefficient
        slope = 1.0 / (THERMAL_VOLTAGE[temp] * gm_id.max())
        ratio = numpy.clip(gm_id * slope * THERMAL_VOLTAGE[temp], 1e-6, 1.0)
        ic = ((2.0 / ratio - 1.0) ** 2 - 1.0) / 4.0
        for k in range(len(vgs)):
            yield {
                "process": process, "temp": temp, "device": device, "l_um": length,
                "vgs": round(float(vgs[k]), 4), "id_per_um": current[k] / WIDTH_UM,
                "gm_id": gm_id[k], "gds_id": gds[k] / max(current[k], 1e-18),
                "cgg_per_um": cgg[k] / WIDTH_UM, "ft_ghz": gm[k] / (2 * math.pi * max(cgg[k], 1e-20)) / 1e9,
                "ic": ic[k], "slope": slope,
            }


def plot(records):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for device, length, style in (("nfet_01v8", 0.15, "-"), ("pfet_01v8", 0.15, "--"), ("nfet_01v8", 0.5, ":")):
        for process, color in (("ss", "tab:blue"), ("tt", "black"), ("ff", "tab:red")):
            for temp in (85,) if process != "tt" else (27,):
                points = [(r["ic"], r["gm_id"]) for r in records if r["device"] == device and r["l_um"] == length
                          and r["process"] == process and r["temp"] == temp and 1e-3 < r["ic"] < 100]
                if points:
                    x, y = zip(*sorted(points))
                    axes.semilogx(x, y, style, color=color, label=f"{device} L={length} {process} {temp} C")
    axes.axvspan(1, 3, color="0.9")
    axes.set_xlabel("inversion coefficient")
    axes.set_ylabel("gm/ID (1/V)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "gmid_ic.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = int(os.environ.get("JOBS", "4"))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda pt: run(*pt), [(p, t) for p in PROCESSES for t in TEMPERATURES]))
    records = [row for process, temp, table in results for row in rows(process, temp, table)]
    with open(OUT / "gmid.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(records[0]))
        writer.writeheader()
        writer.writerows(records)
    if "--no-plot" not in sys.argv:
        plot(records)
    print(f"wrote {OUT / 'gmid.csv'} ({len(records)} rows)")


if __name__ == "__main__":
    main()
