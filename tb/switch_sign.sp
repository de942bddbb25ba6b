* current_switch_feedback sign resolution bench

* Load levels: OUTP at 0 V, OUTN at vdd. Depending on corner, XMNV passes 2 uA
* only while OUTP stays below 85 to 175 mV, and XMPV only while OUTN stays above
* 1.42 to 1.60 V, so both loads sit on the rails. The second load case holds both
* outputs at 0.9 V, where a follower without its valve conducts backwards.
.param outp_level=0
.param outn_level={vdd}
.param bias_current=90n

* The decision hangs on picoamps at X, so abstol and gmin sit far below their
* defaults. At the default gmin every junction at X leaks about 1 pA.
.options abstol=1e-15 gmin=1e-15

vsupply vdd 0 {vdd}
ibias 0 ibias {bias_current}
voutp outp 0 {outp_level}
voutn outn 0 {outn_level}

* input drive
* The sweep index s maps to the input current: 10 pA steps over +/-3 nA,
* 0.5 nA steps to 30 nA, then 10 nA steps to full scale. vfrom and vto hold the
* step levels for the transient runs and stay at 0 during the sweeps.
vindex s 0 0
vfrom from 0 0
vto to 0 0
binput 0 xin I = pwl(v(s), -451,-1u, -354,-30n, -300,-3n, 300,3n, 354,30n, 451,1u)
+ + v(from) + (v(to) - v(from)) * min(max((time - 1u) / 1n, 0), 1)
vsense xin x 0

* wiring at X in the cell
cx x 0 20f

xdut vdd 0 x outp outn vs ibias current_switch_feedback

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The grid runs past the 1 nA limit so that a miss reads as a miss.
set steps = ( 1e-11 2e-11 5e-11 1e-10 2e-10 3e-10 5e-10 7e-10 1e-9 1.5e-9 2e-9 5e-9 2e-8 1e-7 )

foreach case 0 1

  if $case = 0
    set fup = sign_dc_up.txt
    set fdown = sign_dc_down.txt
  else
    alter voutp dc = 0.9
    alter voutn dc = 0.9
    set fup = sign_dc_up_r2.txt
    set fdown = sign_dc_down_r2.txt
  end

  * dc sweeps, each from its full-scale end
  dc vindex -451 451 1
  let iin = i(vsense)
  wrdata $fup iin vs vdd
  dc vindex 451 -451 -1
  let iin = i(vsense)
  wrdata $fdown iin vs vdd

  * steps from the opposite full scale, plain loads only
  * A maximum step of 50 ns misread the decision; 10 ns agrees with 5 ns.
  if $case = 0
    echo "m vs vdd" > sign_step.txt
    foreach sign 1 -1
      foreach mag $steps
        let start = -1e-6 * $sign
        let target = $mag * $sign
        alter vfrom dc = $&start
        alter vto dc = $&target
        set level = $&target
        tran 5n 11u 0 10n
        let target = $level
        meas tran vsend find v(vs) at=11u
        meas tran vddend find v(vdd) at=11u
        echo "$&target $&vsend $&vddend" >> sign_step.txt
        destroy $curplot
      end
    end
    alter vfrom dc = 0
    alter vto dc = 0
  end

  destroy all
end
quit
.endc
.end
