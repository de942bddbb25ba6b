* current_amplifier gain over the VC range, schematic, for the prediction study
.include header.sp
.include ../../spice/current_amplifier.spice
.temp 27
.param vc_level=0
.options abstol=1e-14

vsupply vdd 0 1.8
vbias vb 0 1.8
ibq vb ibq 1u
ibp ibp 0 0.5u
itrim 0 itrim 0
vctl vc 0 {vc_level}
vsign vs 0 1.8
ven en 0 1.8
iin 0 inx 0
vsense inx in 0
vout out 0 0.9

xdut vdd 0 in out vc vs en ibq ibp itrim current_amplifier

.control
set num_threads=1
foreach level 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
  alterparam vc_level = $level
  reset
  dc iin -1u 1u 20n
  let x = i(vsense)
  let y = -i(vout)
  let dx = x - mean(x)
  let slope = mean(dx * (y - mean(y))) / mean(dx * dx)
  echo "vc $level gain $&slope"
  destroy $curplot
end
quit
.endc
.end
