* lbf sign resolution bench

* Levels: IKNOT at 0, WSIGN high, IOUTP and IOUTN held at VDD/2, and 50 fF from IIN to ground,
* the most that the README allows IIN's source (a cascoded mirror's output and a short wire).
* IKNOT reaches S0's node X through a mirror fold, which puts an offset of its own on the knot
* (about 1 nA nominal, tens of nA under mismatch) that the calibration takes out through IKNOT.
* So e is read against the knot that the cell shows: the IIN at which VS crosses mid-rail, the
* mean of the upward and the downward knot sweep below (both VC at the top). This is the input
* that VS must resolve once the knot is calibrated; the offset itself is printed as
* knot_offset_na.
*
* 1. A coarse sweep of IIN over +/-200 nA in 4 nA steps with both VC at 0.05 V and IPEAK at
*    2 uA finds the knot within a few nA.
* 2. Knot sweeps with both VC at the top (0.5 V), in one dc analysis: IIN up over +/-45 nA
*    around that knot with IPEAK at 1 uA, then held at the knot plus 45 nA while IPEAK walks
*    to 2 uA in ten steps, then down over the same range. Steps are 0.25 nA within 10 nA of
*    the estimate and 1 nA beyond. They find the knot that e is read against, to within half a
*    fine step, and give the output on both sides of it, from which its continuity is read.
* 3. Sign sweeps from full scale, up and then down in one dc analysis, in 10 pA steps over
*    +/-1.3 nA around that knot, with both VC at 0.05 V (gains near 1) and IPEAK at 2 uA. S0's
*    decision does not depend on VC, and there S1 and S2 stay on one side of theirs over the
*    whole sweep, so that each point can start from the last one. At VC = 0 some mismatch
*    samples found no operating point at tt -40 C.
* Each dc analysis starts from a cold operating point, which costs more than its sweep and
* sometimes ends in ngspice's transient fallback (design review R77), so the sweeps that can
* share one analysis do; each direction is then cut out into a table of its own.
* 4. One transient at the same levels: IIN steps from the knot less 2 uA up to the knot plus
*    0.5, 1 and 1.5 nA, and from the knot plus 2 uA down to the knot less the same, each after
*    5 us at the opposite 2 uA and each held for 20 us. VS is valid only if it stays valid from
*    10 us after the step to the end of the hold, so the table takes its least and greatest
*    there. IIN runs past its pin's range of +/-1 uA here, with IKNOT held at 0 so that the knot
*    of the sweeps still holds, because e must start from the opposite 2 uA. The largest time
*    step is 20 ns, short against the 2 to 4 us cycle of a VS that toggles.
* A shunt of 1e13 ohm on every node (under 0.2 pA at VDD) lets the mismatch samples at
* tt -40 C find their operating points, where the whole ladder of gmin and source stepping
* failed without it (and for some of them with 1e15 ohm). gmin stays at ngspice's default of
* 1e-12 S, as in the amplifier's benches: at 1e-15 S the first points of every sweep went
* through true gmin stepping and the bench ran 2.6 times as long, while the default moved the
* fine sweeps' crossing by 10 pA (tt 27 C, one run of each on 25 December 2026).
.options abstol=1e-15 klu rshunt=1e13

* signoff runs ngspice with ngbehavior=hsa, under which a dc sweep solves every point from a
* cold start; the event-driven buffer, joined to nothing, makes each point start from the last
* solution instead (design review, R61).
a_continuation evt_in evt_out continuation_buffer
.model continuation_buffer d_buffer

vsupply vdd 0 {vdd}
vcl vcl 0 0.5
vcr vcr 0 0.5
vw wsign 0 {vdd}
itl 0 itriml 0
itr 0 itrimr 0
ipk 0 ipeak 1u
ikn 0 iknot 0
voutp ioutp 0 {vdd/2}
voutn ioutn 0 {vdd/2}

* input drive
* vcoarse, vnear and vfine pick the sweep's grid over the index s, vknot holds the knot in nA,
* and vrun adds the steps' waveform (in amperes, as a voltage) in the transient only. The
* waveform's corners are time points of the transient.
vindex s 0 0
vcoarse coarse 0 1
vnear near 0 0
vfine fine 0 0
vknot knot 0 0
vrun run 0 0
vwave wave 0 pwl(0 -2u 5u -2u 5.001u 0.5n 25u 0.5n 25.001u -2u 30u -2u 30.001u 1n 50u 1n
+ 50.001u -2u 55u -2u 55.001u 1.5n 75u 1.5n 75.001u 2u 80u 2u 80.001u -0.5n 100u -0.5n
+ 100.001u 2u 105u 2u 105.001u -1n 125u -1n 125.001u 2u 130u 2u 130.001u -1.5n 150u -1.5n)
* The knot sweeps run s from -75 up to 75, hold it while IPEAK walks (75 to 85) and come back
* down from 85 to 235; the sign sweeps run s from -148 up to 148 and down from 148 to 444.
binput 0 inx I = v(coarse) * v(s) * 4n
+ + v(near) * pwl(v(s), -75,-45n, -40,-10n, 40,10n, 75,45n, 85,45n, 120,10n, 200,-10n, 235,-45n)
+ + v(fine) * pwl(v(s), -148,-1u, -146,-0.5u, -144,-0.2u, -142,-50n, -140,-10n, -138,-3n, -130,-1.3n,
+ 130,1.3n, 138,3n, 140,10n, 142,50n, 144,0.2u, 146,0.5u, 148,1u, 150,0.5u, 152,0.2u, 154,50n, 156,10n,
+ 158,3n, 166,1.3n, 426,-1.3n, 434,-3n, 436,-10n, 438,-50n, 440,-0.2u, 442,-0.5u, 444,-1u)
+ + v(knot) * 1n + v(run) * v(wave)
* IPEAK's walk between the knot sweeps, on top of ipk
bpeak 0 ipeak I = v(near) * pwl(v(s), -75,0, 75,0, 85,1u, 235,1u)
vsense inx iin 0
cin iin 0 50f

xdut vdd 0 iin iknot ipeak vcl vcr itriml itrimr wsign ioutp ioutn vs lbf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* coarse search at gains near 1
alter vcl dc = 0.05
alter vcr dc = 0.05
alter ipk dc = 2u
dc vindex -50 50 1
meas dc crossfirst find i(vsense) when v(vs)=0.9 cross=1
let estimate = crossfirst * 1e9
alter vknot dc = $&estimate
alter vcl dc = 0.5
alter vcr dc = 0.5
alter ipk dc = 1u
alter vcoarse dc = 0
alter vnear dc = 1

* knot sweeps: up at IPEAK 1 uA (rows 0 to 150), the walk, down at 2 uA (rows 160 to 310)
dc vindex -75 235 1
set knots = $curplot
meas dc crossup find i(vsense) when v(vs)=0.9 cross=1 from=-75 to=75
set crossup = $&crossup
meas dc crossdown find i(vsense) when v(vs)=0.9 cross=1 from=85 to=235
set crossdown = $&crossdown
let knot = ($crossup + $crossdown) / 2
set knot = $&knot
let knot_na = knot * 1e9
echo "knot_offset_na = $&knot_na"
alter vknot dc = $&knot_na

* sign sweeps from full scale: up (rows 0 to 296), then down (rows 296 to 592)
alter vcl dc = 0.05
alter vcr dc = 0.05
alter ipk dc = 2u
alter vnear dc = 0
alter vfine dc = 1
dc vindex -148 444 1
set signs = $curplot
meas dc fineup find i(vsense) when v(vs)=0.9 cross=1 from=-148 to=148
meas dc finedown find i(vsense) when v(vs)=0.9 cross=1 from=148 to=444
alter vfine dc = 0

* tables in e, IIN less the knot, one for each direction, each in a plot of its own
setplot $knots
let iin = i(vsense) - $knot
let iout = -i(voutp)
let other = -i(voutn)
let index = v(s)
setplot new
let index = {$knots}.index[0,150]
let iin = {$knots}.iin[0,150]
let vs = {$knots}.vs[0,150]
let vdd = {$knots}.vdd[0,150]
let iout = {$knots}.iout[0,150]
let other = {$knots}.other[0,150]
let ipeak = iin * 0 + 1u
wrdata sign_knot_up.txt iin vs vdd iout other ipeak
setplot new
let index = {$knots}.index[160,310]
let iin = {$knots}.iin[160,310]
let vs = {$knots}.vs[160,310]
let vdd = {$knots}.vdd[160,310]
let iout = {$knots}.iout[160,310]
let other = {$knots}.other[160,310]
let ipeak = iin * 0 + 2u
wrdata sign_knot_down.txt iin vs vdd iout other ipeak
setplot $signs
let index = v(s)
let iin = i(vsense) - $knot
setplot new
let index = {$signs}.index[0,296]
let iin = {$signs}.iin[0,296]
let vs = {$signs}.vs[0,296]
let vdd = {$signs}.vdd[0,296]
wrdata sign_dc_up.txt iin vs vdd
setplot new
let index = {$signs}.index[296,592]
let iin = {$signs}.iin[296,592]
let vs = {$signs}.vs[296,592]
let vdd = {$signs}.vdd[296,592]
wrdata sign_dc_down.txt iin vs vdd

* steps from the opposite 2 uA, around the same knot; VS over the last 10 us of each 20 us hold
alter vrun dc = 1
* a microsecond past the last hold, because a measure at the run's very end finds nothing
tran 5n 151u 0 20n
echo "m from vs_min vs_max vdd" > sign_step.txt
foreach step 1 2 3 4 5 6
  let judge = $step * 25u
  let opens = judge - 10u
  meas tran vsmin min v(vs) from=$&opens to=$&judge
  meas tran vsmax max v(vs) from=$&opens to=$&judge
  meas tran vddend find v(vdd) at=$&judge
  meas tran level find v(wave) at=$&judge
  let origin = -2u
  if $step > 3
    let origin = 2u
  end
  echo "$&level $&origin $&vsmin $&vsmax $&vddend" >> sign_step.txt
end
quit
.endc
.end
