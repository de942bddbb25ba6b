#!/usr/bin/env python3
"""Writes deck.sp: tb/amp_compliance.sp on the schematic of current_amplifier at tt 27 C. Run from
the project root after `make cells`, then `cd tests/cases/amplifier_compliance && ngspice -b deck.sp`."""

import os

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
bench = open("tb/amp_compliance.sp").read().splitlines()

header = f"""* current_amplifier compliance, tt 27 C (written by generate.py from tb/amp_compliance.sp)
.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8
.include "../../../build/spice/current_amplifier.spice"
"""
open("tests/cases/amplifier_compliance/deck.sp", "w").write(header + "\n".join(bench) + "\n")
