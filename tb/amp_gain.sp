* current_amplifier gain bench: top and bottom of the VC range, both signs of VS

* The bias currents come from ideal sources on a supply of their own, so that a
* supply figure is the cell's alone. Inside the LBF they come from the bias cell.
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

* The input current is sensed; the output is held at mid-rail.
iin 0 inx 0
vsense inx in 0
vout out 0 {vdd/2}

xdut vdd 0 in out vc vs ibq ibp itrim current_amplifier

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 1.2 0.2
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
