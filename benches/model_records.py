#!/usr/bin/env python3
"""Records made with the Verilog-A core: python3 benches/model_records.py CORNER, then --write CORNER ..."""
import json
import sys
import time as clock
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from mysid import measure, model, trim  # noqa: E402
from mysid.ngspice import session  # noqa: E402

FOLDER = ROOT / "build" / "model_records"
TUNING = [round(0.2 + 0.2 * index, 1) for index in range(8)]
SPEED_CODES = (0, 5, 10, 15)
SPEED_TUNING = (0.2, 0.9, 1.6)


def tune(circuit, tuning):
    circuit.spice.command(f"alter vtuning dc = {tuning}")


def frequency_at(circuit, band, tuning):
    tune(circuit, tuning)
    record = circuit.oscillate(band, trim.MID_CODE)
    return measure.frequency(record.time, record.tank)


def run(corner):
    folder = FOLDER / corner
    folder.mkdir(parents=True, exist_ok=True)
    circuit = model.circuit_for(ROOT, corner, folder)
    found = {"corner": corner}

    # TUNING CURVES
    began = clock.monotonic()
    found["tuning"] = {str(band): [frequency_at(circuit, band, tuning) for tuning in TUNING] for band in range(16)}
    found["tuning_seconds"] = clock.monotonic() - began
    tune(circuit, 0.9)

    # AMPLITUDE AGAINST AMP CODE
    amplitudes = []
    for code in range(16):
        record = circuit.oscillate(trim.MID_CODE, code, settle=True)
        end = record.time[-1]
        amplitudes.append(measure.amplitude(record.time, record.tank, end - 10e-9, end))
    found["amplitude"] = amplitudes

    # START-UP ENVELOPE
    record = circuit.start(trim.MID_CODE, trim.MID_CODE)
    times, peaks = measure.envelope(record.time, record.tank)
    found["startup_ns"] = measure.startup_time(record.time, record.tank, record.enable_time) * 1e9
    found["envelope"] = [list((times - record.enable_time) * 1e9), list(peaks)]

    # TRIM ON THE MODEL
    steps = []
    result = trim.trim(circuit, report=lambda step, text: steps.append(f"step {step}: {text}"))
    found["trim"] = {name: getattr(result, name) for name in ("band_code", "amp_code", "freq_err_mhz", "amp_mv",
                                                               "buf_mv", "startup_ns", "untrimmed_err_mhz")}
    found["trim_steps"] = steps
    found["trim_measured"] = [[band, amp, value] for (band, amp), value in sorted(result.measured.items())]
    found["trim_predicted"] = result.predicted_code
    (folder / "records.json").write_text(json.dumps(found))
    print(f"{corner}: {found['tuning_seconds']:.1f} s for 128 tuning points, trim band {result.band_code} "
          f"amp {result.amp_code}, {result.freq_err_mhz:+.2f} MHz")


def speed(corner):
    """The same small family on the transistors and on the model, one after the other in one process."""
    folder = FOLDER / f"{corner}-speed"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, parameters, vdd = model.fitted(ROOT, corner)
    spice = session(folder / "ngspice.log")
    results = {}
    for name in ("transistors", "model"):
        if name == "transistors":
            circuit = trim.SpiceCircuit(ROOT, header, netlist, folder, vdd, spice=spice)
        else:
            circuit = model.ModelCircuit(ROOT, header, netlist, folder, vdd, parameters, model.compile_model(folder),
                                         spice=spice)
        began = clock.monotonic()
        values = [frequency_at(circuit, band, tuning) for band in SPEED_CODES for tuning in SPEED_TUNING]
        results[name] = {"seconds": clock.monotonic() - began, "frequencies": values}
    (folder / "speed.json").write_text(json.dumps(results))
    print(f"{corner}: transistors {results['transistors']['seconds']:.1f} s, model {results['model']['seconds']:.1f} s")


# RECORD AND PLOTS

def write(corners):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    records = {corner: json.loads((FOLDER / corner / "records.json").read_text()) for corner in corners}
    speed_file = FOLDER / "tt-speed" / "speed.json"
    doc = ROOT / "doc"

    figure, axes = pyplot.subplots(figsize=(5.5, 4), dpi=100)
    for band in range(16):
        axes.plot(TUNING, numpy.array(records["tt"]["tuning"][str(band)]) / 1e9, color="C0", linewidth=1)
    axes.axhline(2.45, color="grey", linestyle=":")
    axes.set(xlabel="vtune (V)", ylabel="frequency (GHz)", title="Tuning curves, band codes 0 to 15, model at tt")
    figure.tight_layout()
    figure.savefig(doc / "tuning_curves.png")

    figure, axes = pyplot.subplots(figsize=(5.5, 4), dpi=100)
    for corner, record in records.items():
        axes.plot(range(16), numpy.array(record["amplitude"]) * 1e3, marker="o", markersize=3, label=corner)
    axes.axhspan(200, 400, color="grey", alpha=0.15)
    axes.set(xlabel="amp code", ylabel="tank amplitude (mV peak diff.)", title="Amplitude at band 8, 0.9 V, model")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "amplitude_code.png")

    worst = max(records, key=lambda corner: records[corner]["startup_ns"])
    figure, axes = pyplot.subplots(figsize=(5.5, 4), dpi=100)
    for corner, record in records.items():
        times, peaks = record["envelope"]
        axes.semilogy(times, numpy.array(peaks) * 1e3, linewidth=2 if corner == worst else 0.8, label=corner)
    axes.axvline(40, color="grey", linestyle=":")
    axes.set(xlabel="time from en (ns)", ylabel="envelope (mV peak diff.)", xlim=(0, 60), ylim=(0.01, 1000),
             title=f"Start-up envelope at mid codes, model (slowest {worst})")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "startup_envelope.png")

    record = records["tt"]
    figure, axes = pyplot.subplots(figsize=(5.5, 4), dpi=100)
    for step, (band, amp, value) in enumerate(record["trim_measured"]):
        axes.plot(band, value / 1e9, "o", color="C1" if amp == record["trim"]["amp_code"] else "C0")
    axes.axhline(2.45, color="grey", linestyle=":")
    axes.axvline(record["trim_predicted"], color="C2", linestyle="--", label=f"fit {record['trim_predicted']:.2f}")
    axes.axvline(record["trim"]["band_code"], color="C3", label=f"kept {record['trim']['band_code']}")
    axes.set(xlabel="band code", ylabel="frequency (GHz)", title="Trim steps at tt, model (orange: final amp code)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "trim_steps.png")

    lines = ["..", "   Generated by benches/model_records.py (make model-records) from build/model_records;",
             "   do not edit by hand.", "",
             "Records on the model", "====================", "",
             "Every figure here comes from the Verilog-A core (``model/vco_core.va``) in the whole circuit, with",
             "the coil and with the buffer and detector as transistors from their schematics. Its parameters at",
             "each corner come from the model bench's fit to the extracted core at that corner",
             "(``make model-records``, which runs ``signoff sim signoff/vco.toml model`` at the five corners first).",
             "", ".. list-table:: Model at the five corners", "   :header-rows: 1", "",
             "   * - corner", "     - codes 0 and 15, 0.2 to 1.6 V (MHz)", "     - amplitude, amp codes 0 and 15 (mV)",
             "     - start-up at mid codes (ns)", "     - trim: band, amp", "     - trimmed error (MHz)",
             "     - trimmed amplitude (mV)"]
    for corner, record in records.items():
        tuning = record["tuning"]
        lines += [f"   * - {corner}",
                  f"     - {tuning['0'][0] / 1e6:.0f} to {tuning['0'][-1] / 1e6:.0f}, "
                  f"{tuning['15'][0] / 1e6:.0f} to {tuning['15'][-1] / 1e6:.0f}",
                  f"     - {record['amplitude'][0] * 1e3:.0f}, {record['amplitude'][15] * 1e3:.0f}",
                  f"     - {record['startup_ns']:.1f}",
                  f"     - {record['trim']['band_code']}, {record['trim']['amp_code']}",
                  f"     - {record['trim']['freq_err_mhz']:.1f}",
                  f"     - {record['trim']['amp_mv']:.0f}"]
    lines += [""]
    if speed_file.exists():
        speed_record = json.loads(speed_file.read_text())
        transistors, modelled = speed_record["transistors"], speed_record["model"]
        difference = max(abs(a - b) / b for a, b in zip(modelled["frequencies"], transistors["frequencies"])) * 100
        lines += ["Speed", "-----", "",
                  f"One run at tt took {len(SPEED_CODES) * len(SPEED_TUNING)} points of the tuning family (band codes "
                  f"{', '.join(map(str, SPEED_CODES))} at {', '.join(map(str, SPEED_TUNING))} V) on the extracted "
                  f"core and then on the model, in the same ngspice process: {transistors['seconds']:.1f} s against "
                  f"{modelled['seconds']:.1f} s, a ratio of {transistors['seconds'] / modelled['seconds']:.1f}. "
                  f"The two frequencies differ by at most {difference:.2f} % over those points.", ""]
    else:
        lines += ["Speed", "-----", "", "The side-by-side speed run at tt was not made.", ""]
    lines += ["Trim steps at tt", "----------------", ""] + [f"- {step}" for step in records["tt"]["trim_steps"]] + [""]
    (doc / "model_records.rst").write_text("\n".join(lines))


if __name__ == "__main__":
    if sys.argv[1:2] == ["--write"]:
        write(sys.argv[2:])
    elif sys.argv[1:2] == ["--speed"]:
        speed(sys.argv[2])
    else:
        run(sys.argv[1])
