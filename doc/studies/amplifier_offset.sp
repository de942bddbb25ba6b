* current_amplifier untrimmed input-referred offset, one mismatch sample, schematic, tt 27 C
.option seed=@SEED@
.include header.sp
.include ../../../spice/current_amplifier.spice
.temp 27
.options abstol=1e-14

vsupply vdd 0 1.8
vbias vb 0 1.8
ibq vb ibq 1u
ibp ibp 0 0.5u
itrim 0 itrim 0
vctl vc 0 0.5
vsign vs 0 1.8
ven en 0 1.8
iin 0 inx 0
vsense inx in 0
vout out 0 0.9

xdut vdd 0 in out vc vs en ibq ibp itrim current_amplifier

* The offset is the input at which the least-squares line of the output crosses zero.
.control
set num_threads=1
dc iin -1u 1u 20n
let x = i(vsense)
let y = -i(vout)
let dx = x - mean(x)
let slope = mean(dx * (y - mean(y))) / mean(dx * dx)
let offset_ua = (mean(x) - mean(y) / slope) * 1e6
let line = mean(y) + slope * dx
let worst = vecmax(abs(y - line)) / (vecmax(y) - vecmin(y)) * 100
echo "seed @SEED@ gain $&slope offset_ua $&offset_ua nonlinearity_pct $&worst"
quit
.endc
.end
