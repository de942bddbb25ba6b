* current_amplifier gain bench: top and bottom of the VC range (0.5 and 0 V), both signs of VS, enable high

* IBQ and IBP come from the bias cell, on a supply of its own so that a supply figure is
* the amplifier's alone. Its other two outputs go to sources at the levels of an amplifier's pins.
.param vc_level=0.5 vs_high=1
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
ven en 0 {vdd}

* The input current is sensed; the output is held at mid-rail.
iin 0 inx 0
vsense inx in 0
vout out 0 {vdd/2}

xdut vdd 0 in out vc vs en ibq ibp itrim current_amplifier

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 0.5 0
  foreach sign 1 0
    alterparam vs_high = $sign
    alterparam vc_level = $level
    reset
    dc iin -1u 1u 20n
    let iin = i(vsense)
    let iout = -i(vout)
    wrdata amp_gain_{$level}_{$sign}.txt iin iout vc vs vdd
    destroy $curplot
  end
end
quit
.endc
.end
