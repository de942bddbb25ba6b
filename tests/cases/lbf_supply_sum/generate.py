#!/usr/bin/env python3
"""Writes deck.sp and .spiceinit: the flattened lbf at tt 27 C at the worst point of a supply run,
with every device terminal on VDD fed through its own zero-volt source. Copies the run's
supply_knot_*.txt here first. Run from the project root after `make cells` and the supply bench,
then `cd tests/cases/lbf_supply_sum && ngspice -b deck.sp`.

    python3 tests/cases/lbf_supply_sum/generate.py [RUN_FOLDER]
"""

import glob
import os
import re
import shutil
import subprocess
import sys

here = os.path.dirname(os.path.relpath(__file__))
sys.path.insert(0, os.path.dirname(here))
import bench_deck  # noqa: E402

run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lbf.sim.supply/spec/supply/tt_temp_27.0"
TABLES = ["supply_knot_low.txt", "supply_knot_high.txt"]
BLOCKS = {"XS0": "s0", "XAL": "al", "XAR": "ar", "XS1": "s1", "XS2": "s2", "XOS": "os", "XB": "b"}
OWN = "lbf"
# the bench's nets on the lbf's pins; VDD is fed terminal by terminal
PINS = {
    "VSS": "0", "IIN": "iin", "IKNOT": "iknot", "IPEAK": "ipeak", "VCL": "vcl", "VCR": "vcr",
    "ITRIML": "itriml", "ITRIMR": "itrimr", "WSIGN": "wsign", "IOUTP": "ioutp", "IOUTN": "ioutn", "VS": "vs",
}
SUPPLY = "<vdd>"
FEED = re.compile(rf"f({'|'.join([OWN] + list(BLOCKS.values()))})_[0-9]+$")

# worst point of the run
for table in TABLES:
    shutil.copy(os.path.join(run, table), os.path.join(here, table))
worst = None
for table in TABLES:
    with open(os.path.join(here, table)) as f:
        names = f.readline().split()
        for line in f:
            row = dict(zip(names, map(float, line.split())))
            if worst is None or row["idd"] > worst["idd"]:
                worst = row

# every subcircuit of the netlists
subckts = {}
for path in sorted(glob.glob("build/spice/*.spice")):
    name = None
    for line in open(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name, ports, body = fields[1], fields[2:], []
        elif fields[0].lower() == ".ends":
            subckts[name] = (ports, body)
            name = None
        elif name:
            body.append(fields)


def flatten(cell, nets, prefix, block, devices, meters):
    """Appends the devices of `cell` with its ports on `nets`; its own nets get `prefix`."""
    ports, body = subckts[cell]
    local = dict(zip(ports, nets))
    for fields in body:
        model = next((k for k, f in enumerate(fields) if f.startswith("sky130_fd_pr__") or f in subckts), None)
        if not fields[0].upper().startswith("X") or model is None:
            raise SystemExit(f"{cell}: cannot flatten '{' '.join(fields)}'")
        terminals = [local.get(n, f"{prefix}{n.lower()}") for n in fields[1:model]]
        if any(FEED.match(n) for n in terminals):
            raise SystemExit(f"{cell}: a net of '{' '.join(fields)}' takes the name of a feed")
        if fields[model] in subckts:
            inner = BLOCKS.get(fields[0], block) if block == OWN else block
            flatten(fields[model], terminals, f"{prefix}{fields[0][1:].lower()}_", inner, devices, meters)
            continue
        # a terminal on VDD gets a numbered feed of its block
        for k, net in enumerate(terminals):
            if net == SUPPLY:
                number = sum(1 for owner in meters if owner == block)
                terminals[k] = f"f{block}_{number}"
                meters.append(block)
        devices.append(" ".join([f"x{prefix}{fields[0][1:].lower()}"] + terminals + fields[model:]))


devices, meters = [], []
ports, _ = subckts["lbf"]
flatten("lbf", [SUPPLY if p == "VDD" else PINS[p] for p in ports], "", OWN, devices, meters)
order = [OWN] + list(BLOCKS.values())
if set(meters) != set(order):
    raise SystemExit(f"blocks without a terminal on VDD: {set(order) - set(meters)}")
feeds = [f"{block}_{n}" for block in order for n in range(meters.count(block))]

models = subprocess.run(["build/bin/thera", "header", "tt"], check=True, capture_output=True, text=True).stdout
writes = [
    f"wrdata branches_{block}.txt " + " ".join(f"i(v{block}_{n})" for n in range(meters.count(block)))
    for block in order
]

deck = f"""* lbf supply by branch at the worst point of the supply bench, tt 27 C (written by generate.py)
{models.rstrip()}
.temp 27
.param vdd=1.8
.options abstol=1e-14 gmin=1e-15

{chr(10).join(devices)}

{chr(10).join(f"v{feed} vdd f{feed} 0" for feed in feeds)}

vsupply vdd 0 {{vdd}}
vcl vcl 0 0.5
vcr vcr 0 0.5
vw wsign 0 {{vdd}}
itl 0 itriml 0
itr 0 itrimr 0
ipk 0 ipeak 2u
ikn 0 iknot {worst["iknot"]:.6e}
iin 0 iin {worst["iin"]:.6e}
voutp ioutp 0 {{vdd/2}}
voutn ioutn 0 {{vdd/2}}

.control
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsupply)
let iin = @iin[dc]
let iknot = @ikn[dc]
wrdata supply.txt idd iin iknot
{chr(10).join(writes)}
quit
.endc
.end
"""
with open(os.path.join(here, "deck.sp"), "w") as f:
    f.write(deck)
with open(os.path.join(here, ".spiceinit"), "w") as f:
    f.write("\n".join(bench_deck.SPICEINIT) + "\n")
print(f"{len(devices)} devices, {len(meters)} terminals on VDD, worst point iin = {worst['iin']:e} A, "
      f"iknot = {worst['iknot']:e} A, idd = {worst['idd']:e} A")
