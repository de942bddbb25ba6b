#!/usr/bin/env python3
"""Writes deck.sp and .spiceinit: tb/amp_step.sp on the schematics of current_amplifier and
bias at one corner and temperature (tt 27 C into this folder by default). Run from the project
root after `make cells`, then `ngspice -b deck.sp` in the folder.

    python3 tests/cases/amplifier_step/generate.py [CORNER TEMP FOLDER]
"""

import os
import subprocess
import sys

BENCH = "tb/amp_step.sp"
NETLISTS = ["build/spice/current_amplifier.spice", "build/spice/bias.spice"]
# signoff's ngspice start-up lines for sky130
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

corner, temp, folder = sys.argv[1:4] if len(sys.argv) > 1 else ("tt", "27", os.path.dirname(os.path.relpath(__file__)))
os.makedirs(folder, exist_ok=True)
models = subprocess.run(["build/bin/thera", "header", corner], check=True, capture_output=True, text=True).stdout
bench = open(BENCH).read().splitlines()

deck = [
    f"* current_amplifier step bench at {corner} {temp} C (written by generate.py from {BENCH})",
    models.rstrip("\n"),
    f".temp {temp}",
    ".param vdd=1.8",
] + [f'.include "{os.path.relpath(netlist, folder)}"' for netlist in NETLISTS] + bench
with open(os.path.join(folder, "deck.sp"), "w") as f:
    f.write("\n".join(deck) + "\n")
with open(os.path.join(folder, ".spiceinit"), "w") as f:
    f.write("\n".join(SPICEINIT) + "\n")
