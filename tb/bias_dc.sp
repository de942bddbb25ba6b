* bias reference and outputs bench

* Loads: the IBQ outputs source into 0.6 V and the IBP outputs sink from 1.1 V, about
* where the amplifier's diodes on those pins sit. IBL sinks from 1.1 V, about where the LBF's
* PMOS line sits.
.options abstol=1e-15

vsupply vdd 0 {vdd}
vql ibql 0 0.6
vqr ibqr 0 0.6
vpl ibpl 0 1.1
vpr ibpr 0 1.1
vl ibl 0 1.1

xdut vdd 0 ibql ibqr ibpl ibpr ibl bias

.control
set num_threads=1
op
let iql = i(vql) * 1e6
let iqr = i(vqr) * 1e6
let ipl = -i(vpl) * 1e6
let ipr = -i(vpr) * 1e6
let il = -i(vl) * 1e6
let iq_min = (iql + iqr - abs(iql - iqr)) / 2
let iq_max = (iql + iqr + abs(iql - iqr)) / 2
let ip_min = (ipl + ipr - abs(ipl - ipr)) / 2
let ip_max = (ipl + ipr + abs(ipl - ipr)) / 2
* The sourced outputs are the amplifiers' current; the rest is the bias's own.
let own = -i(vsupply) * 1e6 - iql - iqr
echo "iq_min_ua = $&iq_min"
echo "iq_max_ua = $&iq_max"
echo "ip_min_ua = $&ip_min"
echo "ip_max_ua = $&ip_max"
echo "supply_ua = $&own"
echo "il_ua = $&il"
* The start-up's kick device is off once its gate (SU) sits below its source (NB).
let kick = (v(xdut.nb) - v(xdut.su)) * 1000
echo "kick_reverse_mv = $&kick"

* IBPL with its pin swept from 0.6 to 1.4 V: the change at 0.8 and 1.4 V against its value at
* 1.1 V, and at 0.6 V, where the amplifier's IBP diode sits at the cold corners
dc vpl 0.6 1.4 0.1
let ip = -i(vpl) * 1e6
let ip_nominal = ip[5]
let low = abs(ip[2] - ip_nominal) / ip_nominal * 100
let high = abs(ip[8] - ip_nominal) / ip_nominal * 100
let ip_shift = (low + high + abs(low - high)) / 2
let ip_low = abs(ip[0] - ip_nominal) / ip_nominal * 100
echo "ip_compliance_pct = $&ip_shift"
echo "ip_low_pin_pct = $&ip_low"
.endc
.end
