* current_switch_feedback sign resolution bench

* Load levels: OUTP sinks into 0 V and OUTN sources from vdd. The valve gates sit
* about one VGS above OUTP and below OUTN at full scale, so a level pulled in from
* the rails would starve the valve at 2 uA before it buys any clamp margin.
.param outp_level=0
.param outn_level={vdd}
.param r2_level=0.9
.param bias_current=100n

.options abstol=1e-15 gmin=1e-15

vsupply vdd 0 {vdd}
ibias 0 ibias {bias_current}
voutp outp 0 {outp_level}
voutn outn 0 {outn_level}

* input drive
* The sweep index s maps to the input current: 10 pA steps over +/-3 nA,
* 0.5 nA steps to 30 nA, then 10 nA steps to full scale.
vindex s 0 0
vfrom from 0 0
vto to 0 0
binput 0 xin I = pwl(v(s), -451,-1u, -354,-30n, -300,-3n, 300,3n, 354,30n, 451,1u)
+ + v(from) + (v(to) - v(from)) * min(max((time - 1u) / 1n, 0), 1)
vsense xin x 0
cx x 0 20f

xdut vdd 0 x outp outn vs ibias current_switch_feedback

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set steps = ( 1e-11 2e-11 5e-11 1e-10 2e-10 3e-10 5e-10 7e-10 1e-9 1.5e-9 2e-9 5e-9 2e-8 1e-7 )

foreach case 0 1

  if $case = 0
    set fup = sign_dc_up.txt
    set fdown = sign_dc_down.txt
    set fstep = sign_step.txt
  else
    alter voutp dc = 0.9
    alter voutn dc = 0.9
    set fup = sign_dc_up_r2.txt
    set fdown = sign_dc_down_r2.txt
  end

  * dc sweeps
  dc vindex -451 451 1
  let iin = i(vsense)
  wrdata $fup iin vs vdd
  dc vindex 451 -451 -1
  let iin = i(vsense)
  wrdata $fdown iin vs vdd
  * steps from the opposite full scale, plain loads only
  if $case = 0
    echo "m vs vdd" > $fstep
    foreach sign 1 -1
      foreach mag $steps
        let start = -1e-6 * $sign
        let target = $mag * $sign
        alter vfrom dc = $&start
        alter vto dc = $&target
        set level = $&target
        tran 10n 11u 0 50n
        let target = $level
        meas tran vsend find v(vs) at=11u
        meas tran vddend find v(vdd) at=11u
        echo "$&target $&vsend $&vddend" >> $fstep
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
