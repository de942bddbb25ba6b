* positive path into a 0.9 V load and into a 0 V load
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/spice/current_switch_feedback.spice
.param vdd=1.8
vsupply vdd 0 {vdd}
voutp outp 0 0.9
voutn outn 0 0.9
iin 0 x 1u
xdut vdd 0 x outp outn vs current_switch_feedback
* outp_ua is the current that the cell sinks at OUTP
.control
set num_threads=1
op
let outp_ua = -i(voutp)*1e6
let x_v = v(x)
print outp_ua x_v
alter voutp dc=0
op
let outp_ua = -i(voutp)*1e6
let x_v = v(x)
print outp_ua x_v
quit
.endc
.end
