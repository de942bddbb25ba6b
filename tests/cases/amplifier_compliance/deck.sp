* current_amplifier compliance, tt 27 C (written by generate.py from tb/amp_compliance.sp)
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8
.include "../../../build/spice/current_amplifier.spice"
* current_amplifier compliance bench: OUT swept from 0.5 V to 1.3 V at the top of VC, VS high,
* with the input at -1, 0 and +1 uA

* The bias currents come from ideal sources, as in the gain bench. thera measure compliance reads
* the three sweeps.
.param vc_level=0.5 input=0
.param iq_bias=1u ip_bias=0.5u
.options abstol=1e-14

vsupply vdd 0 {vdd}
vbias vb 0 {vdd}
ibq vb ibq {iq_bias}
ibp ibp 0 {ip_bias}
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
