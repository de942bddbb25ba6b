* current_switch_feedback supply current bench

* Loads: both terminals held at 0.9 V. The figure is the current from VDD less
* the signal that passes through the switch: the current delivered at OUTN, and
* for a negative input the input itself, which the PMOS diode draws from VDD.

* A shunt of 1e15 ohm on every node (under 2 fA at VDD) lets the fine sweep's first
* operating point converge without ngspice's transient fallback, which the mirror
* variant needed at ss and ff 27 C.
.options abstol=1e-15 gmin=1e-15 rshunt=1e15

vsupply vdd 0 {vdd}
voutp outp 0 0.9
voutn outn 0 0.9

* input drive
* Both inverters draw their peak crowbar within about 100 pA of zero input,
* so the index steps 1 pA over +/-100 pA, 10 pA out to +/-3 nA, then 20 nA.
vindex s 0 0
binput 0 xin I = pwl(v(s), -550,-2u, -450,-3n, -100,-100p, 100,100p, 450,3n, 550,2u)
vsense xin x 0

xdut vdd 0 x outp outn vs current_switch_feedback

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vindex -550 550 1
let iin = i(vsense)
let idd = -i(vsupply)
let ioutn = i(voutn)
wrdata supply_coarse.txt iin idd ioutn vdd

* The VS buffer's crowbar spike can be narrower than 0.1 pA of input, so sweep
* again in 0.004 pA steps around the point where VS crosses mid-rail. The sweep
* starts 20 steps of the index below the crossing, because an operating point
* much closer to it needs ngspice's transient fallback at ff -40 C.
let offset = v(vs) - 0.5 * v(vdd)
meas dc crossing when offset=0 cross=1
let low = crossing - 20
let high = crossing + 4
dc vindex $&low $&high 0.004
let iin = i(vsense)
let idd = -i(vsupply)
let ioutn = i(voutn)
wrdata supply_fine.txt iin idd ioutn vdd
quit
.endc
.end
