* bias power-up bench

* VDD rises from 0 V in 1 us and in 1 ms with every node at zero (uic). The operating point
* at full supply gives each output's DC value; thera measure power-up compares the outputs
* 20 us after the ramp with it.
.param ramp=1u
.options abstol=1e-15

vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vql ibql 0 0.6
vqr ibqr 0 0.6
vpl ibpl 0 1.1
vpr ibpr 0 1.1
vl ibl 0 1.1

xdut vdd 0 ibql ibqr ibpl ibpr ibl bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let ibql = i(vql)
let ibqr = i(vqr)
let ibpl = -i(vpl)
let ibpr = -i(vpr)
wrdata power_up_dc.txt ibql ibqr ibpl ibpr

foreach tr 1e-6 1e-3
  if $tr < 1e-4
    set file = power_up_fast.txt
  else
    set file = power_up_slow.txt
  end
  alterparam ramp = $tr
  reset
  let tramp = $tr
  let tend = tramp + 30e-6
  let tstep = tramp / 500
  let tmax = tramp / 50
  if tmax > 0.5e-6
    let tmax = 0.5e-6
  end
  tran $&tstep $&tend 0 $&tmax uic
  let ibql = i(vql)
  let ibqr = i(vqr)
  let ibpl = -i(vpl)
  let ibpr = -i(vpr)
  let ramp_end = time * 0 + $tr
  wrdata $file ramp_end ibql ibqr ibpl ibpr
  destroy $curplot
end
.endc
.end
