#!/usr/bin/env python3
"""Writes benches/trimmed_codes.csv, the codes that the wake benches start from, from a run of the trim bench.

    python3 benches/trimmed_codes.py build/codes > benches/trimmed_codes.csv   (make codes)
"""
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold")
LINE = re.compile(r"^(band_code|amp_code) = (\d+)\s*$")


def codes(log):
    found = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line)
        if match:
            found[match.group(1)] = int(match.group(2))
    if set(found) != {"band_code", "amp_code"}:
        raise SystemExit(f"trimmed_codes: {log} gives no band and amp code; did the trim finish?")
    return found["band_code"], found["amp_code"]


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: trimmed_codes.py RUN_FOLDER")
    folder = Path(sys.argv[1])
    rows = []
    for corner in CORNERS:
        log = folder / "spec" / "trim" / corner / "command.log"
        if not log.exists():
            raise SystemExit(f"trimmed_codes: {log} is missing")
        rows.append((corner, *codes(log)))
    print(f"# Written by benches/trimmed_codes.py from the trim bench's logs in {folder}.")
    print("corner,band_code,amp_code")
    for row in rows:
        print(",".join(str(value) for value in row))


if __name__ == "__main__":
    main()
