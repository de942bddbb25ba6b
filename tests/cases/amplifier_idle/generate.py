#!/usr/bin/env python3
"""Writes deck.sp: the idle amplifier (top of VC, enable low, VS high, no input, OUT at 0.9 V) at
tt 27 C with an ammeter between VDD and every device terminal on it, and bench.sp:
tb/amp_supply.sp at the same point. Run from the project root after `make cells`, then
`cd tests/cases/amplifier_idle && ngspice -b deck.sp && ngspice -b bench.sp > bench.txt`."""

import os

netlist = open("build/spice/current_amplifier.spice").read()
bench = open("tb/amp_supply.sp").read()
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
header = f""".lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8
"""

# each terminal on VDD gets its own copy of VDD behind an ammeter
lines, meters = [], []
for line in netlist.splitlines():
    fields = line.split()
    if line.startswith("X"):
        model = next(k for k, f in enumerate(fields) if f.startswith("sky130_fd_pr__"))
        letters = "dgsb" if "fet" in fields[model] else "".join(str(k) for k in range(1, model))
        for k in range(1, model):
            if fields[k] == "VDD":
                branch = f"{fields[0][1:].lower()}_{letters[k - 1]}"
                fields[k] = f"vdd_{branch}"
                meters.append(branch)
        line = " ".join(fields)
    lines.append(line)
subckt = "\n".join(lines).replace(
    ".ends current_amplifier",
    "\n".join(f"vm_{b} VDD vdd_{b} 0" for b in meters) + "\n.ends current_amplifier",
)
if not meters:
    raise SystemExit("no terminal of the netlist is on VDD")

branches = "\n".join(f"let i_{b} = i(v.xdut.vm_{b})" for b in meters)
deck = f"""* current_amplifier idle, by branch, tt 27 C (written by generate.py)
{header}.options abstol=1e-14
{subckt}
vsupply vdd 0 {{vdd}}
vbias vb 0 {{vdd}}
ibq vb ibq 1u
ibp ibp 0 0.5u
itrim 0 itrim 0
vctl vc 0 0.5
vsign vs 0 {{vdd}}
ven en 0 0
iin 0 in 0
vout out 0 0.9
xdut vdd 0 in out vc vs en ibq ibp itrim current_amplifier
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsupply)
let vout = v(out)
let ven = v(en)
wrdata supply.txt idd vout ven
{branches}
wrdata branches.txt {" ".join(f"i_{b}" for b in meters)}
quit
.endc
.end
"""
folder = "tests/cases/amplifier_idle"
open(f"{folder}/deck.sp", "w").write(deck)
open(f"{folder}/bench.sp", "w").write(
    f"* tb/amp_supply.sp at tt 27 C (written by generate.py)\n{header}"
    '.include "../../../build/spice/current_amplifier.spice"\n' + bench
)
