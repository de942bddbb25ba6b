* current_amplifier supply bench: the cell's own current from VDD at the top of VC

* The bias currents come from ideal sources on a supply of their own, so that the
* figure is the cell's alone. The quiescent figure is taken at zero input, the
* budget's condition; the largest over a +/-1 uA sweep is printed beside it.
.param vc_level=1.2 vs_high=1
.param iq_bias=1u ip_bias=0.5u
.options abstol=1e-14

vsupply vdd 0 {vdd}
vbias vb 0 {vdd}
ibq vb ibq {iq_bias}
ibp ibp 0 {ip_bias}
itrim 0 itrim 0
vctl vc 0 {vc_level}
vsign vs 0 {vs_high*vdd}
iin 0 in 0
vout out 0 {vdd/2}

xdut vdd 0 in out vc vs ibq ibp itrim current_amplifier

.control
set num_threads=1
let quiescent = 0
let largest = 0
foreach sign 1 0
  alterparam vs_high = $sign
  reset
  op
  let idd = -i(vsupply)
  let quiescent = max(quiescent, idd)
  destroy $curplot
  dc iin -1u 1u 50n
  let idd = -i(vsupply)
  let largest = max(largest, vecmax(idd))
  destroy $curplot
end
let quiescent_ua = quiescent * 1e6
let largest_ua = largest * 1e6
echo "idd_quiescent_ua = $&quiescent_ua"
echo "idd_sweep_ua = $&largest_ua"
quit
.endc
.end
