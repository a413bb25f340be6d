#!/usr/bin/env python3
"""Writes benches/crossings.toml: python3 benches/crossings.py > benches/crossings.toml"""

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = ((-40, "cold"), (85, "hot"))
SUPPLIES = ((1.7, "1v7"), (1.9, "1v9"))
PASSIVES = ("low", "high")

lines = ["# Written by benches/crossings.py; change the script, not this file.",
         "# Every process corner at both temperature and supply ends, with MIM and poly low and high."]
for process in PROCESSES:
    for temp, hot in TEMPERATURES:
        for vdd, supply in SUPPLIES:
            for passive in PASSIVES:
                lines += ["", "[[corner]]", f'name = "x_{process}_{hot}_{supply}_{passive}"', f'process = "{process}"',
                          f"vdd = {vdd}", f"temp = {temp}", f'res = "{passive}"', f'cap = "{passive}"']
print("\n".join(lines))
