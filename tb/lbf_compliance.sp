* lbf output compliance bench

* Both VC at the top (0.5 V), IPEAK 2 uA, IKNOT 0, IIN 20 nA, so that the output sits near
* 1.8 uA on the right slope. With WSIGN high IOUTP is swept from 0.5 V to VDD while IOUTN is
* held at VDD/2, and with WSIGN low the other way round. The output must stay within 1 % of
* its value at VDD/2. The sweeps end at 1.8 V, the VDD of every corner; the reading checks
* that they reach the VDD column.
.param wsign_high=1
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
vw wsign 0 {wsign_high*vdd}
itl 0 itriml 0
itr 0 itrimr 0
ipk 0 ipeak 2u
ikn 0 iknot 0
iin 0 iin 20n
voutp ioutp 0 {vdd/2}
voutn ioutn 0 {vdd/2}

xdut vdd 0 iin iknot ipeak vcl vcr itriml itrimr wsign ioutp ioutn vs lbf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc voutp 0.5 1.8 50m
let vpin = v(ioutp)
let iout = -i(voutp)
let other = -i(voutn)
wrdata compliance_ioutp.txt vpin iout other vdd
destroy $curplot

alterparam wsign_high = 0
reset
dc voutn 0.5 1.8 50m
let vpin = v(ioutn)
let iout = -i(voutn)
let other = -i(voutp)
wrdata compliance_ioutn.txt vpin iout other vdd
quit
.endc
.end
