#!/usr/bin/env python3
"""Writes deck.sp and .spiceinit: tb/amp_trim.sp through ../bench_deck.py (tt 27 C into this folder
by default). Run from the project root after `make cells`, then `ngspice -b deck.sp` in the folder.

    python3 tests/cases/amplifier_trim/generate.py [CORNER TEMP FOLDER]
"""

import os
import sys

here = os.path.dirname(os.path.relpath(__file__))
sys.path.insert(0, os.path.dirname(here))
import bench_deck  # noqa: E402

corner, temp, folder = sys.argv[1:4] if len(sys.argv) > 1 else ("tt", "27", here)
bench_deck.write("tb/amp_trim.sp", "trim", corner, temp, folder)
