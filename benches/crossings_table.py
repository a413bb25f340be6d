#!/usr/bin/env python3
"""Writes doc/crossings.rst from the logs of `make crossings`:

    python3 benches/crossings_table.py build/crossings [LATER_FOLDER[=REASON] ...]

A later folder holds reruns of some crossings; for each crossing the last folder that has a
log of it is read, and the record names every folder it read with the reason given for it.
"""
import re
import sys
from pathlib import Path

FIGURES = {
    "pair_stack": ("margin_mv", "i_tail_ua", "gm_pair_ms"),
    "varactor_cv": ("swing_ff", "q_min", "rising_steps"),
    "bank_steps": ("lsb_ff", "dnl_max_lsb", "c_off_ff"),
    "tail_ratio": ("i_code8_ua", "droop_pct"),
    "buffer_gain": ("gain", "buf_mv", "sink_min_mv"),
    "detector_transfer": ("det_a300_mv", "settle_ns"),
    "tune_sweep": ("span_code0_mhz", "span_code15_mhz", "kvco_min_mhz_per_v", "kvco_max_mhz_per_v", "fall_mhz"),
    "trim": ("untrimmed_err_mhz", "freq_err_mhz", "band_code", "amp_code", "amp_mv", "buf_mv", "startup_ns"),
}
LINE = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"trim failed: (.*)$")
# The trim's figures against the specification's limits, and the codes against the plan's
# ranges: a spare band code at each end, the amp code within 2 to 13.
BOUNDS = {
    "freq_err_mhz": (-15.0, 15.0, "trimmed error within 15 MHz"),
    "startup_ns": (None, 40.0, "start-up at most 40 ns"),
    "amp_mv": (200.0, 400.0, "tank amplitude 200 to 400 mV"),
    "buf_mv": (100.0, None, "buffer swing at least 100 mV"),
    "band_code": (1, 14, "band code 1 to 14"),
    "amp_code": (2, 13, "amp code 2 to 13"),
}


def figures(log):
    found, failure = {}, None
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
        failed = FAILED.search(line)
        if failed:
            failure = failed.group(1)
    return found, failure


def misses(found):
    out = []
    for name, (low, high, text) in BOUNDS.items():
        try:
            value = float(found[name])
        except (KeyError, ValueError):
            out.append(f"{name} not printed")
            continue
        if (low is not None and value < low) or (high is not None and value > high):
            out.append(f"{name} = {found[name]} ({text})")
    return out


def find_log(folders, bench, corner):
    """The log of the last folder that ran this bench at this crossing, or None."""
    for folder in reversed(folders):
        run = folder / "spec" / bench / corner
        log = next((p for p in (run / "command.log", run / "run.log") if p.exists()), None)
        if log is not None:
            return log
    return None


def finished(found, bench):
    return any(name in found for name in FIGURES[bench])


def trim_misses(corners, folders):
    rows = []
    for corner in corners:
        log = find_log(folders, "trim", corner)
        if log is None:
            rows.append(f"- {corner}: no log")
            continue
        found, failure = figures(log)
        if failure:
            rows.append(f"- {corner}: trim failed: {failure}")
            continue
        if not finished(found, "trim"):
            rows.append(f"- {corner}: the trim printed no figure (it did not finish): {log}")
            continue
        rows += [f"- {corner}: {text}" for text in misses(found)]
    return rows


def table(bench, corners, folders):
    names = FIGURES[bench]
    rows = [".. list-table:: " + bench, "   :header-rows: 1", "", "   * - corner"]
    rows += [f"     - {name}" for name in names]
    for corner in corners:
        log = find_log(folders, bench, corner)
        rows.append(f"   * - {corner}")
        if log is None:
            rows += ["     - no log"] + ["     -"] * (len(names) - 1)
            continue
        found, failure = figures(log)
        if failure:
            rows += [f"     - failed: {failure}"] + ["     -"] * (len(names) - 1)
            continue
        if not finished(found, bench):
            rows += ["     - did not finish"] + ["     -"] * (len(names) - 1)
            continue
        rows += [f"     - {found.get(name, 'missing')}" for name in names]
    return rows


def main():
    given = [argument.partition("=") for argument in sys.argv[1:]]
    folders = [Path(folder) for folder, _, _ in given]
    reasons = [f"``{folder}`` holds {reason}." for folder, _, reason in given[1:] if reason]
    if not folders:
        sys.exit("usage: crossings_table.py FOLDER [LATER_FOLDER[=REASON] ...]")
    crossings = Path(__file__).with_name("crossings.toml").read_text()
    corners = re.findall(r'^name = "(x_[^"]*)"', crossings, re.M)
    out = ["Crossings", "=========", "",
           "Written by ``benches/crossings_table.py`` from the logs of ``make crossings``, which runs",
           "``signoff sim benches/blocks.toml`` with each block's shortest bench and the trim at every",
           "crossing of ``benches/crossings.toml``. A corner is named x_PROCESS_TEMPERATURE_SUPPLY_PASSIVES,",
           "where cold is -40 C, hot is 85 C and the passives are the kit's MIM and poly corners.",
           "The trim and the tuning sweep run the whole circuit on the extracted core (vco_core drawn and extracted with its",
           "wiring capacitance, buffer and detector from their schematics); the block benches load their",
           "block alone from its schematic.",
           "A figure that a run did not print is written as missing, and a trim that stopped names its step.",
           "",
           "Folders read, a later one taking a crossing's place where it ran it: "
           + ", ".join(f"``{folder}``" for folder in folders) + "."
           + (" A later folder holds crossings run again alone by"
              " ``signoff sim benches/blocks.toml BENCH --corner CROSSINGS -j 6 --out FOLDER``. " + " ".join(reasons)
              if len(folders) > 1 else ""),
           ""]
    found = trim_misses(corners, folders)
    out += ["Trim outside its limits", "-----------------------", "",
            "The trim's figures checked here against the specification's limits and the plan's code",
            "ranges (a spare band code at each end, the amp code within 2 to 13).", ""]
    out += (found or ["None: every crossing's trim is inside them."]) + [""]
    out += ["Figures", "-------", ""]
    for bench in FIGURES:
        out += table(bench, corners, folders) + [""]
    print("\n".join(out))


if __name__ == "__main__":
    main()
