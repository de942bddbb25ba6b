* lbf DC transfer bench

* IOUTP and IOUTN are held at VDD/2 and read as currents sunk by the cell. Three sweeps of IIN,
* each written with its settings:
*   top     VCL = VCR = 0.5 V, IPEAK 1 uA, IKNOT 0, WSIGN high, IIN over +/-2 uA, 10 nA
*           steps over +/-0.3 uA
*   skew    VCL 0.5 V, VCR 0.25 V, IPEAK 1 uA, IKNOT 0.3 uA, WSIGN low, so that IOUTN
*           carries the output, IIN from 0.15 to 0.6 uA
*   bottom  VCL = VCR = 0, IPEAK 50 nA, IKNOT 0, WSIGN high, IIN over +/-2 uA, 50 nA steps
*           over +/-1 uA
* IIN reaches +/-2 uA with IKNOT at 0 in the top and bottom sweeps, past the pin's own range,
* so that e spans the +/-2 uA it reaches in use with IIN and IKNOT at opposite ends. Each sweep
* covers the slopes and feet that it is read for and no more, because every point where S0, S1
* or S2 changes state costs the solver a fresh operating point.
* A reference amplifier on its own bias gives the block's gain at 0.5, 0.25 and 0 V of VC,
* with its output at VDD/2 and its enable high, at the sign pin levels that the LBF's
* amplifiers take in these sweeps (both at 0.5 and 0 V, low at 0.25 V): three or four inputs
* between -0.5 and 0.5 uA at each setting, all in one sweep of an index r that walks VC
* between the settings in steps of 0.1 V or less, because a setting changed between sweeps
* costs a fresh operating point of the whole deck. reference.txt holds every point; the walks
* are not read.
* A shunt of 1e13 ohm on every node (under 0.2 pA at VDD) lets the mismatch samples at
* tt -40 C find their operating points, where the whole ladder of gmin and source stepping
* failed without it (and for some of them with 1e15 ohm).
* gmin stays at ngspice's default of 1e-12 S, as in the amplifier's benches and the sign bench,
* whose comment gives what 1e-15 S cost.
.options abstol=1e-14 klu rshunt=1e13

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

* the top and bottom sweeps run the index s through grids of their own, gated by vtop and
* vbottom; the skew sweep steps iin itself
iin 0 inx 0
vindex s 0 0
vtop top 0 0
vbottom bottom 0 0
bgrid 0 inx I = v(top) * pwl(v(s), -39,-2u, -30,-0.3u, 30,0.3u, 39,2u)
+ + v(bottom) * pwl(v(s), -25,-2u, -20,-1u, 20,1u, 25,2u)
vsense inx iin 0

xdut vdd 0 iin iknot ipeak vcl vcr itriml itrimr wsign ioutp ioutn vs lbf

* reference amplifier
vrbias rb 0 {vdd}
xrbias rb 0 rq rqr rp rpr rl bias
vrqr rqr 0 0.6
vrpr rpr 0 1.1
vrl rl 0 1.1
irtrim 0 rtrim 0
vrindex r 0 0
brc rc 0 V = pwl(v(r), 0,0.5, 2,0.5, 7,0, 13,0, 15,0.25, 18,0.25, 20,0.5, 23,0.5)
brs rs 0 V = {vdd} * pwl(v(r), 0,1, 10,1, 10.5,0, 23,0)
vren ren 0 {vdd}
biref 0 rinx I = pwl(v(r), 0,-0.5u, 2,0.5u, 7,0.5u, 10,-0.5u, 13,0.5u, 16,0.5u, 18,-0.5u, 21,-0.5u, 23,0.5u)
vrsense rinx rin 0
vrout rout 0 {vdd/2}
xref rb 0 rin rout rc rs ren rq rp rtrim current_amplifier

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the LBF
foreach case 1 3 4
  if $case = 1
    set name = top
    alter vtop dc = 1
    dc vindex -39 39 1
    alter vtop dc = 0
    let supply = v(vdd)[0]
    set supply = $&supply
  end
  if $case = 3
    alter vw dc = 0
    alter vcr dc = 0.25
    alter ikn dc = 0.3u
    set name = skew
    dc iin 0.15u 0.6u 10n
  end
  if $case = 4
    alter vw dc = $supply
    alter vcl dc = 0
    alter vcr dc = 0
    alter ipk dc = 50n
    alter ikn dc = 0
    set name = bottom
    alter vbottom dc = 1
    dc vindex -25 25 1
    alter vbottom dc = 0
  end
  let iin = i(vsense)
  let ioutp = -i(voutp)
  let ioutn = -i(voutn)
  let ipeak = iin * 0 + @ipk[dc]
  let iknot = iin * 0 + @ikn[dc]
  wrdata transfer_{$name}.txt iin iknot ipeak ioutp ioutn vcl vcr wsign vs vdd
end

* the reference amplifier
dc vrindex 0 23 1
let iin = i(vrsense)
let iout = -i(vrout)
wrdata reference.txt iin iout rc rs vdd
quit
.endc
.end
