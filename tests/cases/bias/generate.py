"""Writes deck.sp and runs it: the two NMOS devices of the bias reference alone, at tt 27 C, with
the sizes of build/spice/bias.spice. MN1 (4 x 1/4 um) is swept as a diode; MN2 (4 x 4/4 um) is
swept in gate voltage at several source voltages, its drain at 0.62 V (PB at tt 27 C) and its
body at 0 V. Run from this folder: python3 generate.py (needs ngspice and PDK_ROOT)."""

import os
import subprocess

library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
sources = [0.0, 0.02, 0.04, 0.06, 0.08, 0.10, 0.12, 0.14]
deck = f"""* bias reference devices alone, tt 27 C (written by generate.py)
.lib "{library}" tt
.temp 27
.option abstol=1e-15
vd1 n1 0 0.5
xa_0 n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xa_1 n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xa_2 n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xa_3 n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
vg2 g2 0 0.5
vs2 s2 0 0
vdd2 d2 0 0.62
xb_0 d2 g2 s2 0 sky130_fd_pr__nfet_01v8 w=4 l=4
xb_1 d2 g2 s2 0 sky130_fd_pr__nfet_01v8 w=4 l=4
xb_2 d2 g2 s2 0 sky130_fd_pr__nfet_01v8 w=4 l=4
xb_3 d2 g2 s2 0 sky130_fd_pr__nfet_01v8 w=4 l=4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vd1 0.2 1.0 0.002
let id1 = -i(vd1)
wrdata mn1.txt id1
destroy all
"""
for k, vs in enumerate(sources):
    deck += f"""alter vs2 dc = {vs}
dc vg2 0.2 1.1 0.002
let id2 = -i(vdd2)
wrdata mn2_{k}.txt id2
destroy all
"""
deck += ".endc\n.end\n"
open("deck.sp", "w").write(deck)
subprocess.run(["ngspice", "-b", "deck.sp"], check=True, capture_output=True)
open("sources.txt", "w").write(" ".join(str(v) for v in sources) + "\n")
