* current_switch_feedback routed current bench

* Loads: both terminals held at 0.9 V, then both at 0.5 V and both at 1.6 V, the lowest
* and highest levels of the amplifier input node. OUTP must sink the positive part of the
* input and OUTN source the negative part. ioutp and ioutn are counted in those senses, so
* a current of the wrong direction reads negative.
.options abstol=1e-15 gmin=1e-15

vsupply vdd 0 {vdd}
voutp outp 0 0.9
voutn outn 0 0.9

* input drive, positive into X
iin 0 xin 0
vsense xin x 0

xdut vdd 0 x outp outn vs current_switch_feedback

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 20 nA steps, so that -2, -1, -0.1, 0.1, 1 and 2 uA are points of the sweep
dc iin -2u 2u 20n
let iin = i(vsense)
let ioutp = -i(voutp)
let ioutn = i(voutn)
wrdata route.txt iin ioutp ioutn vdd

* room that the NMOS follower keeps between the PMOS diode and X at -2 uA
let margin = (v(xdut.dn)[0] - v(x)[0]) * 1000
echo "diode_margin_mv = $&margin"

alter voutp dc = 0.5
alter voutn dc = 0.5
dc iin -2u 2u 20n
let iin = i(vsense)
let ioutp = -i(voutp)
let ioutn = i(voutn)
wrdata route_low.txt iin ioutp ioutn vdd

alter voutp dc = 1.6
alter voutn dc = 1.6
dc iin -2u 2u 20n
let iin = i(vsense)
let ioutp = -i(voutp)
let ioutn = i(voutn)
wrdata route_high.txt iin ioutp ioutn vdd
quit
.endc
.end
