* lbf hold bench: VS and the output with IIN held just off the knot

* Levels: both VC at the top (0.5 V), IPEAK 1 uA, IKNOT 0, WSIGN high, both trims 0 A, IOUTP and
* IOUTN held at VDD/2, as in the sign bench's upward knot sweep.
* 1. A coarse sweep of IIN over +/-200 nA in 4 nA steps with both VC at 0.05 V and IPEAK at
*    2 uA finds the knot within a few nA, as in the sign bench.
* 2. Knot sweeps up and then down over +/-45 nA around that estimate, in one dc analysis, with
*    0.25 nA steps within 10 nA of it: the knot is the mean of the two crossings of VS through
*    mid-rail.
* 3. One transient holds IIN at the knot plus 0.25, less 0.25, plus 0.5, less 0.5, plus 1 and
*    less 1 nA, 40 us each, each entered from the opposite 1 uA held for 10 us before it. Its
*    largest time step is 20 ns. thera measure hold counts VS's crossings of mid-rail over the
*    last 30 us of each hold and reads the mean of IOUTP there against IPEAK.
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

* input drive: vcoarse and vnear pick the sweep's grid over the index s, vknot holds the knot in
* nA, and vrun adds the holds' waveform (in amperes, as a voltage) in the transient only
vindex s 0 0
vcoarse coarse 0 1
vnear near 0 0
vknot knot 0 0
vrun run 0 0
vwave wave 0 pwl(0 -1u 10u -1u 10.001u 0.25n 50u 0.25n 50.001u 1u 60u 1u 60.001u -0.25n 100u -0.25n
+ 100.001u -1u 110u -1u 110.001u 0.5n 150u 0.5n 150.001u 1u 160u 1u 160.001u -0.5n 200u -0.5n
+ 200.001u -1u 210u -1u 210.001u 1n 250u 1n 250.001u 1u 260u 1u 260.001u -1n 300u -1n)
* The knot sweeps run s from -75 up to 75 and back down to 225.
binput 0 inx I = v(coarse) * v(s) * 4n
+ + v(near) * pwl(v(s), -75,-45n, -40,-10n, 40,10n, 75,45n, 110,10n, 190,-10n, 225,-45n)
+ + v(knot) * 1n + v(run) * v(wave)
vsense inx iin 0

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

* knot sweeps, up (rows 0 to 150) and down (rows 150 to 300)
dc vindex -75 225 1
meas dc crossup find i(vsense) when v(vs)=0.9 cross=1 from=-75 to=75
meas dc crossdown find i(vsense) when v(vs)=0.9 cross=1 from=75 to=225
let knot_na = (crossup + crossdown) / 2 * 1e9
echo "knot_offset_na = $&knot_na"
alter vknot dc = $&knot_na
alter vnear dc = 0

* the holds
alter vrun dc = 1
tran 5n 300u 0 20n
let level = v(wave)
let iout = -i(voutp)
let ipeak = iout * 0 + 1u
wrdata hold.txt level vs vdd iout ipeak
quit
.endc
.end
