* lbf supply current bench

* Both VC at the top (0.5 V), IPEAK at 2 uA, WSIGN high, IOUTP and IOUTN held at VDD/2. IIN
* is swept over +/-1 uA with IKNOT at -1 uA and at +1 uA, so that |e| reaches 2 uA at both
* ends, where the active amplifier runs hardest and the discard of S1 or S2 is at its limit.
.param knot=-1u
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
ipk 0 ipeak 2u
ikn 0 iknot {knot}
iin 0 inx 0
vsense inx iin 0
voutp ioutp 0 {vdd/2}
voutn ioutn 0 {vdd/2}

xdut vdd 0 iin iknot ipeak vcl vcr itriml itrimr wsign ioutp ioutn vs lbf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach side 1 2
  if $side = 1
    alter ikn dc = -1u
    set name = low
  else
    alter ikn dc = 1u
    set name = high
  end
  dc iin -1u 1u 50n
  let iin = i(vsense)
  let idd = -i(vsupply)
  let iknot = iin * 0 + @ikn[dc]
  wrdata supply_knot_{$name}.txt iin iknot idd vdd
  destroy $curplot
end
quit
.endc
.end
