* current_amplifier step bench: input steps, VS flips and the enable wake-up at the top and bottom of VC

* IBQ and IBP come from the bias cell, on a supply of its own.
* Every event starts at t = 0 from the operating point before it, and each one is written to
* step_END_SIGN_EVENT.txt for thera measure step. A flip starts from the sign in its name.
.param vc_level=0.5
.param vs_before=1 vs_after=1 en_before=1
.param i_before=0 i_after=1u
.param edge=10n
.options abstol=1e-14

* Gear integration is used because with the trapezoidal rule the output alternated from step
* to step after the enable edge (0.2 uA on 12.6 uA at the top of VC, tt 27 C) and still did at
* the end of a 100 us window. At the top of VC, Gear and trap read the input steps and flips
* within 1 %.
.options method=gear

vsupply vdd 0 {vdd}
vbias vb 0 {vdd}
xbias vb 0 ibq ibqr ibp ibpr ibl bias
vqr ibqr 0 0.6
vpr ibpr 0 1.1
vlr ibl 0 1.1
itrim 0 itrim 0
vctl vc 0 {vc_level}
vsign vs 0 pwl(0 {vs_before*vdd} {edge} {vs_after*vdd})
ven en 0 pwl(0 {en_before*vdd} {edge} {vdd})

* The input current is stepped; the output is held at mid-rail.
iin 0 in pwl(0 {i_before} {edge} {i_after})
vout out 0 {vdd/2}

xdut vdd 0 in out vc vs en ibq ibp itrim current_amplifier

* The bottom of VC settles slowly (review finding R54), so its windows are long. Halving both
* steps moved no settling time by more than 2 % at tt 27 C, ss -40 C and ss 125 C.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 0.5 0
  alterparam vc_level = $level
  if $level > 0
    set end = top
    set window = 40u
    set wake = 40u
    set step = 40n
    set longest = 40n
  else
    set end = bottom
    set window = 400u
    set wake = 1200u
    set step = 500n
    set longest = 1u
  end
  foreach sign 1 0
    if $sign > 0
      set vs = high
    else
      set vs = low
    end
    let other = 1 - $sign

    * input steps from zero
    foreach target 1u -1u
      if $target > 0
        set event = rise
      else
        set event = fall
      end
      alterparam i_before = 0
      alterparam i_after = $target
      alterparam vs_before = $sign
      alterparam vs_after = $sign
      alterparam en_before = 1
      reset
      tran $step $window 0 $longest
      let iout = -i(vout)
      wrdata step_{$end}_{$vs}_{$event}.txt iout
      destroy $curplot
    end

    * VS flip with +1 uA in
    alterparam i_before = 1u
    alterparam i_after = 1u
    alterparam vs_before = $sign
    alterparam vs_after = $&other
    alterparam en_before = 1
    reset
    tran $step $window 0 $longest
    let iout = -i(vout)
    wrdata step_{$end}_{$vs}_flip.txt iout
    destroy $curplot

    * wake-up from the enable with +1 uA in
    alterparam vs_before = $sign
    alterparam vs_after = $sign
    alterparam en_before = 0
    reset
    tran $step $wake 0 $longest
    let iout = -i(vout)
    wrdata step_{$end}_{$vs}_wake.txt iout
    destroy $curplot
  end
end
quit
.endc
.end
