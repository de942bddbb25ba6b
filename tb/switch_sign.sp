* current_switch_feedback sign resolution bench

* Loads: both terminals held at 0.9 V for the DC sweeps and the steps, where the
* amplifier input sits. A second pair of DC sweeps holds them at 0.5 V, the lowest
* level of that node.

* The decision hangs on picoamps at X, so abstol and gmin sit far below their
* defaults. At the default gmin every junction at X leaks about 1 pA.
.options abstol=1e-15 gmin=1e-15

vsupply vdd 0 {vdd}
voutp outp 0 0.9
voutn outn 0 0.9

* input drive
* The sweep index s maps to the input current: 10 pA steps over +/-3 nA,
* 0.5 nA steps to 30 nA, 10 nA steps to 1 uA and on to 2 uA, the reach of e in
* the LBF. vfrom and vto hold the step levels for the transient runs and stay
* at 0 during the sweeps.
vindex s 0 0
vfrom from 0 0
vto to 0 0
binput 0 xin I = pwl(v(s), -551,-2u, -451,-1u, -354,-30n, -300,-3n, 300,3n, 354,30n, 451,1u, 551,2u)
+ + v(from) + (v(to) - v(from)) * min(max((time - 1u) / 1n, 0), 1)
vsense xin x 0

* wiring at X in the cell
cx x 0 20f

xdut vdd 0 x outp outn vs current_switch_feedback

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The grid runs past the 1 nA limit so that a miss reads as a miss.
set steps = ( 1e-11 5e-11 1e-10 2e-10 3e-10 5e-10 7e-10 1e-9 1.5e-9 2e-9 5e-9 1e-7 )

foreach case 0 1

  if $case = 0
    set fup = sign_dc_up.txt
    set fdown = sign_dc_down.txt
  else
    alter voutp dc = 0.5
    alter voutn dc = 0.5
    set fup = sign_dc_up_low.txt
    set fdown = sign_dc_down_low.txt
  end

  * dc sweeps, each from its full-scale end
  dc vindex -551 551 1
  let iin = i(vsense)
  wrdata $fup iin vs vdd
  dc vindex 551 -551 -1
  let iin = i(vsense)
  wrdata $fdown iin vs vdd

  * steps from the opposite 1 uA and 2 uA, loads at 0.9 V only
  * A maximum step of 50 ns misread the decision; 10 ns agrees with 5 ns.
  if $case = 0
    echo "m from vs vdd" > sign_step.txt
    foreach full 1e-6 2e-6
      foreach sign 1 -1
        foreach mag $steps
          let start = -$full * $sign
          let target = $mag * $sign
          alter vfrom dc = $&start
          alter vto dc = $&target
          set level = $&target
          set origin = $&start
          tran 5n 11u 0 10n
          meas tran vsend find v(vs) at=11u
          meas tran vddend find v(vdd) at=11u
          echo "$level $origin $&vsend $&vddend" >> sign_step.txt
          destroy $curplot
        end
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
