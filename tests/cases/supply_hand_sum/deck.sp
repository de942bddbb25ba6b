* supply of current_switch_feedback by branch, tt 27 C, -1 uA in (written by generate.py)
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8
.options abstol=1e-15 gmin=1e-15
* current_switch_feedback (written by thera build)
.subckt current_switch_feedback VDD VSS X OUTP OUTN VS
XMN1 G X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3
XMP1 G X vdd_MP1 vdd_MP1 sky130_fd_pr__pfet_01v8 W=0.42 L=8
XMPF_0 DT G X vdd_MPF_0 sky130_fd_pr__pfet_01v8 W=6 L=0.15
XMPF_1 DT G X vdd_MPF_1 sky130_fd_pr__pfet_01v8 W=6 L=0.15
XMPF_2 DT G X vdd_MPF_2 sky130_fd_pr__pfet_01v8 W=6 L=0.15
XMPF_3 DT G X vdd_MPF_3 sky130_fd_pr__pfet_01v8 W=6 L=0.15
XMNF DN G X VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.5
XMN2 VS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8
XMP2 VS G vdd_MP2 vdd_MP2 sky130_fd_pr__pfet_01v8 W=0.42 L=2
XMNDC_0 DT DT DP VSS sky130_fd_pr__nfet_01v8 W=6 L=0.75
XMNDC_1 DT DT DP VSS sky130_fd_pr__nfet_01v8 W=6 L=0.75
XMNOC_0 OUTP DT M VSS sky130_fd_pr__nfet_01v8 W=6 L=0.75
XMNOC_1 OUTP DT M VSS sky130_fd_pr__nfet_01v8 W=6 L=0.75
XMND_0 DP DT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=10
XMND_1 DP DT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=10
XMNO_0 M DT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=10
XMNO_1 M DT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=10
XMNX0 VSS VSS DP VSS sky130_fd_pr__nfet_01v8 W=5 L=10
XMNX1 DP VSS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=10
XMPD_0 DN DN vdd_MPD_0 vdd_MPD_0 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPD_1 DN DN vdd_MPD_1 vdd_MPD_1 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPD_2 DN DN vdd_MPD_2 vdd_MPD_2 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPD_3 DN DN vdd_MPD_3 vdd_MPD_3 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPD_4 DN DN vdd_MPD_4 vdd_MPD_4 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPD_5 DN DN vdd_MPD_5 vdd_MPD_5 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPD_6 DN DN vdd_MPD_6 vdd_MPD_6 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPD_7 DN DN vdd_MPD_7 vdd_MPD_7 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPD_8 DN DN vdd_MPD_8 vdd_MPD_8 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPD_9 DN DN vdd_MPD_9 vdd_MPD_9 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPD_10 DN DN vdd_MPD_10 vdd_MPD_10 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPD_11 DN DN vdd_MPD_11 vdd_MPD_11 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPD_12 DN DN vdd_MPD_12 vdd_MPD_12 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPD_13 DN DN vdd_MPD_13 vdd_MPD_13 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPD_14 DN DN vdd_MPD_14 vdd_MPD_14 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPD_15 DN DN vdd_MPD_15 vdd_MPD_15 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_0 OUTN DN vdd_MPO_0 vdd_MPO_0 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_1 OUTN DN vdd_MPO_1 vdd_MPO_1 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_2 OUTN DN vdd_MPO_2 vdd_MPO_2 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_3 OUTN DN vdd_MPO_3 vdd_MPO_3 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_4 OUTN DN vdd_MPO_4 vdd_MPO_4 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_5 OUTN DN vdd_MPO_5 vdd_MPO_5 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_6 OUTN DN vdd_MPO_6 vdd_MPO_6 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_7 OUTN DN vdd_MPO_7 vdd_MPO_7 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_8 OUTN DN vdd_MPO_8 vdd_MPO_8 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_9 OUTN DN vdd_MPO_9 vdd_MPO_9 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_10 OUTN DN vdd_MPO_10 vdd_MPO_10 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_11 OUTN DN vdd_MPO_11 vdd_MPO_11 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_12 OUTN DN vdd_MPO_12 vdd_MPO_12 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_13 OUTN DN vdd_MPO_13 vdd_MPO_13 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_14 OUTN DN vdd_MPO_14 vdd_MPO_14 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPO_15 OUTN DN vdd_MPO_15 vdd_MPO_15 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPX0 vdd_MPX0 vdd_MPX0 DN vdd_MPX0 sky130_fd_pr__pfet_01v8 W=12 L=1
XMPX1 DN vdd_MPX1 vdd_MPX1 vdd_MPX1 sky130_fd_pr__pfet_01v8 W=12 L=1
vm_MP1 VDD vdd_MP1 0
vm_MPF_0 VDD vdd_MPF_0 0
vm_MPF_1 VDD vdd_MPF_1 0
vm_MPF_2 VDD vdd_MPF_2 0
vm_MPF_3 VDD vdd_MPF_3 0
vm_MP2 VDD vdd_MP2 0
vm_MPD_0 VDD vdd_MPD_0 0
vm_MPD_1 VDD vdd_MPD_1 0
vm_MPD_2 VDD vdd_MPD_2 0
vm_MPD_3 VDD vdd_MPD_3 0
vm_MPD_4 VDD vdd_MPD_4 0
vm_MPD_5 VDD vdd_MPD_5 0
vm_MPD_6 VDD vdd_MPD_6 0
vm_MPD_7 VDD vdd_MPD_7 0
vm_MPD_8 VDD vdd_MPD_8 0
vm_MPD_9 VDD vdd_MPD_9 0
vm_MPD_10 VDD vdd_MPD_10 0
vm_MPD_11 VDD vdd_MPD_11 0
vm_MPD_12 VDD vdd_MPD_12 0
vm_MPD_13 VDD vdd_MPD_13 0
vm_MPD_14 VDD vdd_MPD_14 0
vm_MPD_15 VDD vdd_MPD_15 0
vm_MPO_0 VDD vdd_MPO_0 0
vm_MPO_1 VDD vdd_MPO_1 0
vm_MPO_2 VDD vdd_MPO_2 0
vm_MPO_3 VDD vdd_MPO_3 0
vm_MPO_4 VDD vdd_MPO_4 0
vm_MPO_5 VDD vdd_MPO_5 0
vm_MPO_6 VDD vdd_MPO_6 0
vm_MPO_7 VDD vdd_MPO_7 0
vm_MPO_8 VDD vdd_MPO_8 0
vm_MPO_9 VDD vdd_MPO_9 0
vm_MPO_10 VDD vdd_MPO_10 0
vm_MPO_11 VDD vdd_MPO_11 0
vm_MPO_12 VDD vdd_MPO_12 0
vm_MPO_13 VDD vdd_MPO_13 0
vm_MPO_14 VDD vdd_MPO_14 0
vm_MPO_15 VDD vdd_MPO_15 0
vm_MPX0 VDD vdd_MPX0 0
vm_MPX1 VDD vdd_MPX1 0
.ends current_switch_feedback
vsupply vdd 0 {vdd}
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
let i_mp1 = i(v.xdut.vm_MP1)
let i_mp2 = i(v.xdut.vm_MP2)
let i_mpd = i(v.xdut.vm_MPD_0) + i(v.xdut.vm_MPD_1) + i(v.xdut.vm_MPD_2) + i(v.xdut.vm_MPD_3) + i(v.xdut.vm_MPD_4) + i(v.xdut.vm_MPD_5) + i(v.xdut.vm_MPD_6) + i(v.xdut.vm_MPD_7) + i(v.xdut.vm_MPD_8) + i(v.xdut.vm_MPD_9) + i(v.xdut.vm_MPD_10) + i(v.xdut.vm_MPD_11) + i(v.xdut.vm_MPD_12) + i(v.xdut.vm_MPD_13) + i(v.xdut.vm_MPD_14) + i(v.xdut.vm_MPD_15)
let i_mpf = i(v.xdut.vm_MPF_0) + i(v.xdut.vm_MPF_1) + i(v.xdut.vm_MPF_2) + i(v.xdut.vm_MPF_3)
let i_mpo = i(v.xdut.vm_MPO_0) + i(v.xdut.vm_MPO_1) + i(v.xdut.vm_MPO_2) + i(v.xdut.vm_MPO_3) + i(v.xdut.vm_MPO_4) + i(v.xdut.vm_MPO_5) + i(v.xdut.vm_MPO_6) + i(v.xdut.vm_MPO_7) + i(v.xdut.vm_MPO_8) + i(v.xdut.vm_MPO_9) + i(v.xdut.vm_MPO_10) + i(v.xdut.vm_MPO_11) + i(v.xdut.vm_MPO_12) + i(v.xdut.vm_MPO_13) + i(v.xdut.vm_MPO_14) + i(v.xdut.vm_MPO_15)
let i_mpx0 = i(v.xdut.vm_MPX0)
let i_mpx1 = i(v.xdut.vm_MPX1)
wrdata branches.txt i_mp1 i_mp2 i_mpd i_mpf i_mpo i_mpx0 i_mpx1
quit
.endc
.end
