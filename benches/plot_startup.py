#!/usr/bin/env python3
"""Post step of the startup_cm bench: start-up figures and a plot of the common mode and envelope."""
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from mysid import measure  # noqa: E402

ENABLE_50 = 2.05e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    # the cells file of the run says whether the core was the extracted one
    cells = (folder / "cells.spice").read_text()
    netlist = "extracted core" if "* vco_core, extracted" in cells else "schematic"
    data = numpy.loadtxt(folder / "startup.txt")
    time, common, tank, bias, reading = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    startup = measure.startup_time(time, tank, ENABLE_50)
    final_cm = numpy.mean(common[time > time[-1] - 10e-9])
    # first arrival of the slewing common mode within 20 mV of its final value
    arrived = numpy.nonzero((time > ENABLE_50) & (common <= final_cm + 0.02))[0]
    if arrived.size == 0:
        raise SystemExit("the tank common mode never comes within 20 mV of its final value")
    slew = time[arrived[0]] - ENABLE_50
    print(f"startup_ns = {startup * 1e9:.4g}")
    print(f"cm_slew_ns = {slew * 1e9:.4g}")

    # enable kick on nbias and the envelope overshoot it causes
    before = bias[time < ENABLE_50].mean()
    print(f"nbias_kick_mv = {(bias[time > ENABLE_50].max() - before) * 1e3:.4g}")
    print(f"nbias_left_mv = {(bias[-1] - before) * 1e3:.4g}")
    final_reading = reading[time > time[-1] - 3e-9].mean()
    outside = numpy.nonzero(numpy.abs(reading - final_reading) > 0.03 * abs(final_reading))[0]
    print(f"det_settle_ns = {(time[outside[-1]] - ENABLE_50) * 1e9:.4g}")
    envelope_time, envelope_peak = measure.envelope(time, tank)
    final = measure.amplitude(time, tank, time[-1] - 10e-9, time[-1])
    print(f"overshoot_db = {20 * numpy.log10(envelope_peak[envelope_time > ENABLE_50].max() / final):.4g}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    peaks_time, peaks = measure.envelope(time, tank)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(time * 1e9, common, color="tab:blue")
    top.axhline(final_cm, color="0.6", lw=0.8)
    top.set_ylabel("tank common mode (V)")
    bottom.semilogy(peaks_time * 1e9, peaks * 1e3, color="black")
    bottom.axvline((ENABLE_50 + startup) * 1e9, color="tab:red", lw=0.8, label=f"start-up {startup * 1e9:.1f} ns")
    bottom.set_ylabel("envelope (mV, peak diff.)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=8)
    top.set_title(f"Start-up from the disabled state, {netlist}, {corner}", fontsize=9)
    figure.tight_layout()
    plots = Path.cwd() / "build" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    figure.savefig(plots / f"startup_{corner}.png")


if __name__ == "__main__":
    main()
