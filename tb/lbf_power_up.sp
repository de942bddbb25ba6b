* lbf power-up bench

* VDD rises from 0 V in 1 us and in 1 ms with every node at zero (uic). The input currents
* scale with VDD, as from converters on the same rail. Levels: both VC at the top (0.5 V),
* IPEAK 1 uA, IKNOT 0, IIN 50 nA, so that the output sits on the right slope (about half of
* IPEAK) and depends on the bias, S0, the right amplifier, S2 and the output stage at once.
* WSIGN high, IOUTP and IOUTN held at VDD/2. The operating point at full supply gives each
* judged value: the output, the bias's IBL line (through the LBF's PMOS diode MPB), the right
* amplifier's VF, both amplifiers' VL rails and VS. thera measure power-up compares them 20 us
* after the ramp with it. The left amplifier is disabled at this point, so its output pair and
* VF carry no current and VF sits where leakage puts it (0.69 V after the slow ramp against
* 0.47 V in the operating point at ff -40 C); it is not judged.
.param ramp=1u
* A shunt of 1e13 ohm on every node (under 0.2 pA at VDD) lets the mismatch samples at
* tt -40 C find their operating points, where the whole ladder of gmin and source stepping
* failed without it (and for some of them with 1e15 ohm).
* gmin stays at ngspice's default of 1e-12 S, as in the amplifier's benches and the sign bench,
* whose comment gives what 1e-15 S cost.
.options abstol=1e-14 klu rshunt=1e13

vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vcl vcl 0 0.5
vcr vcr 0 0.5
bw wsign 0 V = v(vdd)
itl 0 itriml 0
itr 0 itrimr 0
bpk 0 ipeak I = 1u * v(vdd) / {vdd}
bkn 0 iknot I = 0
bin 0 iin I = 50n * v(vdd) / {vdd}
voutp ioutp 0 {vdd/2}
voutn ioutn 0 {vdd/2}

xdut vdd 0 iin iknot ipeak vcl vcr itriml itrimr wsign ioutp ioutn vs lbf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save all
+ @m.xdut.xmpb_0.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmpb_1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmpb_2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmpb_3.msky130_fd_pr__pfet_01v8[id]

op
let ioutp = -i(voutp)
let ibl = @m.xdut.xmpb_0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmpb_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmpb_2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmpb_3.msky130_fd_pr__pfet_01v8[id]
let vfr = v(xdut.xar.vf)
let vll = v(xdut.xal.vl)
let vlr = v(xdut.xar.vl)
let vsign = v(vs)
wrdata power_up_dc.txt ioutp ibl vfr vll vlr vsign
destroy $curplot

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
  let ioutp = -i(voutp)
  let ibl = @m.xdut.xmpb_0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmpb_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmpb_2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmpb_3.msky130_fd_pr__pfet_01v8[id]
  let vfr = v(xdut.xar.vf)
  let vll = v(xdut.xal.vl)
  let vlr = v(xdut.xar.vl)
  let vsign = v(vs)
  let ramp_end = time * 0 + $tr
  wrdata $file ramp_end ioutp ibl vfr vll vlr vsign
  destroy $curplot
end
quit
.endc
.end
