#!/usr/bin/env python3
"""Post step of the power_up bench: start-up time of the cold start."""
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from mysid import measure  # noqa: E402

# 50% point of the enable edge in benches/blocks/power_up.sp
ENABLE_50 = 1.01005e-6

data = numpy.loadtxt(Path(os.environ["SIGNOFF_DIR"]) / "cold_start.txt")
time, tank = data[:, 0], data[:, 1]
print(f"cold_start_us = {measure.startup_time(time, tank, ENABLE_50) * 1e6:.4g}")
