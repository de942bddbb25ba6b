* current_amplifier compliance bench: OUT swept from 0.5 V to 1.3 V at the top of VC, VS high,
* with the input at -1, 0 and +1 uA

* IBQ and IBP come from the bias cell, as in the gain bench. thera measure compliance reads
* the three sweeps.
.param vc_level=0.5 input=0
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
vsign vs 0 {vdd}
ven en 0 {vdd}
iin 0 in {input}
vout out 0 {vdd/2}

xdut vdd 0 in out vc vs en ibq ibp itrim current_amplifier

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level -1u 0 1u
  alterparam input = $level
  reset
  dc vout 0.5 1.3 20m
  let vout = v(out)
  let iout = -i(vout)
  let iin = vout * 0 + $level
  wrdata comp_{$level}.txt vout iout iin
  destroy $curplot
end
quit
.endc
.end
