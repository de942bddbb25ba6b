#!/usr/bin/env python3
"""Writes deck.sp and .spiceinit for a case folder: a bench of tb/ on the schematics of
current_amplifier and bias at one corner and temperature. Run from the project root after
`make cells`, then `ngspice -b deck.sp` in the folder.

    python3 tests/cases/bench_deck.py BENCH NAME CORNER TEMP FOLDER
"""

import os
import subprocess
import sys

NETLISTS = ["build/spice/current_amplifier.spice", "build/spice/bias.spice"]
# signoff's ngspice start-up lines for sky130
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def write(bench_path, name, corner, temp, folder):
    os.makedirs(folder, exist_ok=True)
    models = subprocess.run(["build/bin/thera", "header", corner], check=True, capture_output=True, text=True).stdout
    bench = open(bench_path).read().splitlines()
    deck = [
        f"* current_amplifier {name} bench at {corner} {temp} C (written by generate.py from {bench_path})",
        models.rstrip("\n"),
        f".temp {temp}",
        ".param vdd=1.8",
    ] + [f'.include "{os.path.relpath(netlist, folder)}"' for netlist in NETLISTS] + bench
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write("\n".join(deck) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(SPICEINIT) + "\n")


if __name__ == "__main__":
    write(*sys.argv[1:6])
