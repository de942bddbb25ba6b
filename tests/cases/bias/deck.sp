* bias reference devices alone, tt 27 C (written by generate.py)
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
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
alter vs2 dc = 0.0
dc vg2 0.2 1.1 0.002
let id2 = -i(vdd2)
wrdata mn2_0.txt id2
destroy all
alter vs2 dc = 0.02
dc vg2 0.2 1.1 0.002
let id2 = -i(vdd2)
wrdata mn2_1.txt id2
destroy all
alter vs2 dc = 0.04
dc vg2 0.2 1.1 0.002
let id2 = -i(vdd2)
wrdata mn2_2.txt id2
destroy all
alter vs2 dc = 0.06
dc vg2 0.2 1.1 0.002
let id2 = -i(vdd2)
wrdata mn2_3.txt id2
destroy all
alter vs2 dc = 0.08
dc vg2 0.2 1.1 0.002
let id2 = -i(vdd2)
wrdata mn2_4.txt id2
destroy all
alter vs2 dc = 0.1
dc vg2 0.2 1.1 0.002
let id2 = -i(vdd2)
wrdata mn2_5.txt id2
destroy all
alter vs2 dc = 0.12
dc vg2 0.2 1.1 0.002
let id2 = -i(vdd2)
wrdata mn2_6.txt id2
destroy all
alter vs2 dc = 0.14
dc vg2 0.2 1.1 0.002
let id2 = -i(vdd2)
wrdata mn2_7.txt id2
destroy all
.endc
.end
