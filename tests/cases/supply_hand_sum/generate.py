#!/usr/bin/env python3
"""Writes deck.sp: the schematic of current_switch_feedback with an ammeter between VDD and each
pfet that touches it, at tt 27 C and one input of -1 uA. Run from the project root after
`make cells`, then `cd tests/cases/supply_hand_sum && ngspice -b deck.sp`."""

import os
import re

netlist = open("build/spice/current_switch_feedback.spice").read()
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

# each pfet finger gets its own copy of VDD behind an ammeter named after its device
lines, meters = [], []
for line in netlist.splitlines():
    fields = line.split()
    if line.startswith("X") and "pfet" in line:
        device = re.sub(r"_\d+$", "", fields[0][1:])
        node = f"vdd_{fields[0][1:]}"
        fields[1:5] = [node if f == "VDD" else f for f in fields[1:5]]
        meters.append((device, fields[0][1:], node))
        line = " ".join(fields)
    lines.append(line)
subckt = "\n".join(lines).replace(
    ".ends current_switch_feedback",
    "\n".join(f"vm_{finger} VDD {node} 0" for _, finger, node in meters) + "\n.ends current_switch_feedback",
)

devices = sorted({device for device, _, _ in meters})
sums = []
for device in devices:
    fingers = [finger for d, finger, _ in meters if d == device]
    sums.append(f"let i_{device.lower()} = " + " + ".join(f"i(v.xdut.vm_{f})" for f in fingers))

deck = f"""* supply of current_switch_feedback by branch, tt 27 C, -1 uA in (written by generate.py)
.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8
.options abstol=1e-15 gmin=1e-15
{subckt}
vsupply vdd 0 {{vdd}}
voutp outp 0 0.9
voutn outn 0 0.9
iin 0 xin -1u
vsense xin x 0
xdut vdd 0 x outp outn vs current_switch_feedback
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iin = i(vsense)
let idd = -i(vsupply)
let ioutn = i(voutn)
wrdata table.txt iin idd ioutn vdd
{chr(10).join(sums)}
wrdata branches.txt {" ".join(f"i_{d.lower()}" for d in devices)}
quit
.endc
.end
"""
open("tests/cases/supply_hand_sum/deck.sp", "w").write(deck)
