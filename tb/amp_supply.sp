* current_amplifier supply bench: the cell's own current from VDD at the top of VC, active and idle

* IBQ and IBP come from the bias cell on a supply of its own, so that the figure is the
* amplifier's alone. The quiescent figure is taken at zero input, the
* budget's condition, with the enable high; the idle figure with the enable low.
* The largest current over a +/-1 uA sweep and over a +/-2 uA sweep is printed
* beside them, with the output at +/-2 uA, which the LBF can ask for.
.param vc_level=0.5 vs_high=1 en_high=1
.options abstol=1e-14

* signoff runs ngspice with ngbehavior=hsa, under which a dc sweep solves every point from a
* cold start (ngspice-45, dctrcurv.c); this amplifier then needs gmin stepping at each point,
* some 0.6 s a point. A circuit holding an event-driven instance takes the other path of the
* same routine: each point starts from the last solution, and falls back to the full
* operating-point ladder only if that fails. The buffer below is that instance; it is joined
* to no node of the circuit. On the linearity bench at tt -40 C without mismatch, at the top of
* VC and both signs, the two paths agreed within 5.4 pA on a 12 uA output (design review, R61).
a_continuation evt_in evt_out continuation_buffer
.model continuation_buffer d_buffer

vsupply vdd 0 {vdd}
vbias vb 0 {vdd}
xbias vb 0 ibq ibqr ibp ibpr ibl bias
vqr ibqr 0 0.6
vpr ibpr 0 1.1
vlr ibl 0 1.1
itrim 0 itrim 0
vctl vc 0 {vc_level}
vsign vs 0 {vs_high*vdd}
ven en 0 {en_high*vdd}
iin 0 in 0
vout out 0 {vdd/2}

xdut vdd 0 in out vc vs en ibq ibp itrim current_amplifier

.control
set num_threads=1
let quiescent = 0
let idle = 0
let largest = 0
let overrange = 0
foreach sign 1 0
  alterparam vs_high = $sign
  alterparam en_high = 1
  reset
  op
  let idd = -i(vsupply)
  let quiescent = max(quiescent, idd)
  destroy $curplot
  dc iin -1u 1u 50n
  let idd = -i(vsupply)
  let largest = max(largest, vecmax(idd))
  destroy $curplot
  dc iin -2u 2u 100n
  let idd = -i(vsupply)
  let overrange = max(overrange, vecmax(idd))
  let iout = -i(vout)
  let out_low = iout[0] * 1e6
  let out_high = iout[length(iout) - 1] * 1e6
  echo "out_at_minus_2ua_vs$sign = $&out_low"
  echo "out_at_plus_2ua_vs$sign = $&out_high"
  destroy $curplot
  alterparam en_high = 0
  reset
  op
  let idd = -i(vsupply)
  let idle = max(idle, idd)
  destroy $curplot
end
let quiescent_ua = quiescent * 1e6
let idle_ua = idle * 1e6
let largest_ua = largest * 1e6
let overrange_ua = overrange * 1e6
echo "idd_quiescent_ua = $&quiescent_ua"
echo "idd_idle_ua = $&idle_ua"
echo "idd_sweep_ua = $&largest_ua"
echo "idd_overrange_ua = $&overrange_ua"
quit
.endc
.end
