#!/usr/bin/env python3
"""Writes doc/crossings.rst from the logs of `make crossings`: python3 benches/crossings_table.py build/crossings"""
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
    "trim": ("untrimmed_err_mhz", "freq_err_mhz", "band_code", "amp_code", "amp_mv", "buf_mv", "startup_ns"),
}
LINE = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"trim failed: (.*)$")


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


def table(bench, corners, folder):
    names = FIGURES[bench]
    rows = [".. list-table:: " + bench, "   :header-rows: 1", "", "   * - corner"]
    rows += [f"     - {name}" for name in names]
    for corner in corners:
        run = folder / "spec" / bench / corner
        logs = [run / "command.log", run / "run.log"]
        log = next((path for path in logs if path.exists()), None)
        rows.append(f"   * - {corner}")
        if log is None:
            rows += ["     - no log"] + ["     -"] * (len(names) - 1)
            continue
        found, failure = figures(log)
        if failure:
            rows += [f"     - failed: {failure}"] + ["     -"] * (len(names) - 1)
            continue
        rows += [f"     - {found.get(name, 'missing')}" for name in names]
    return rows


def main():
    folder = Path(sys.argv[1])
    crossings = Path(__file__).with_name("crossings.toml").read_text()
    corners = re.findall(r'^name = "(x_[^"]*)"', crossings, re.M)
    out = ["Crossings", "=========", "",
           "Written by ``benches/crossings_table.py`` from the logs of ``make crossings``, which runs",
           "``signoff sim benches/blocks.toml`` with each block's shortest bench and the trim at every",
           "crossing of ``benches/crossings.toml``. A corner is named x_PROCESS_TEMPERATURE_SUPPLY_PASSIVES,",
           "where cold is -40 C, hot is 85 C and the passives are the kit's MIM and poly corners.",
           "A figure that a run did not print is written as missing, and a trim that stopped names its step.",
           ""]
    for bench in FIGURES:
        out += table(bench, corners, folder) + [""]
    print("\n".join(out))


if __name__ == "__main__":
    main()
