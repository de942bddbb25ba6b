* current_switch_feedback supply current bench

* Loads as in the sign bench: OUTP sinks into 0 V and OUTN sources from vdd. Their currents are
* signal, not supply. The bias input is counted, because in the cell it comes from VDD too.
.param bias_current=100n

vsupply vdd 0 {vdd}
ibias 0 bias_in {bias_current}
vbias bias_in ibias 0
voutp outp 0 0
voutn outn 0 {vdd}
iin 0 x 0

xdut vdd 0 x outp outn vs ibias current_switch_feedback

.control
set num_threads=1
dc iin -2u 2u 5n
let idd = -i(vsupply) + i(vbias)
let idd_ua = vecmax(idd) * 1e6
print idd_ua
quit
.endc
.end
