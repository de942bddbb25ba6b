* current_switch_feedback supply current bench

* Load levels: OUTP at 0 V, OUTN at vdd. Depending on corner, XMNV passes 2 uA
* only while OUTP stays below 85 to 175 mV, and XMPV only while OUTN stays above
* 1.42 to 1.60 V, so both loads sit on the rails.
.param outp_level=0
.param outn_level={vdd}
.param bias_current=90n

* The decision hangs on picoamps at X, so abstol and gmin sit far below their
* defaults. At the default gmin every junction at X leaks about 1 pA.
.options abstol=1e-15 gmin=1e-15

vsupply vdd 0 {vdd}
ibias 0 bias_feed {bias_current}
vbias_sense bias_feed ibias 0
voutp outp 0 {outp_level}
voutn outn 0 {outn_level}

* input drive
* Both inverters draw their peak crowbar within about 100 pA of zero input,
* so the index steps 1 pA over +/-100 pA, 10 pA out to +/-3 nA, then 20 nA.
vindex s 0 0
binput 0 xin I = pwl(v(s), -550,-2u, -450,-3n, -100,-100p, 100,100p, 450,3n, 550,2u)
vsense xin x 0

xdut vdd 0 x outp outn vs ibias current_switch_feedback

.control
set num_threads=1

dc vindex -550 550 1
let idd = i(vbias_sense) - i(vsupply)
let peak = vecmax(idd)
set coarse = $&peak

* The sign buffer crowbar spike can be narrower than 0.1 pA of input, so sweep
* again in 0.002 pA steps around the point where VS crosses mid-rail.
let offset = v(vs) - 0.5 * v(vdd)
meas dc crossing when offset=0 cross=1
let low = crossing - 4
let high = crossing + 4
dc vindex $&low $&high 0.002
let idd = i(vbias_sense) - i(vsupply)
let fine = vecmax(idd)
let peak = max(fine, $coarse) * 1e6
echo "idd_ua = $&peak"
quit
.endc
.end
