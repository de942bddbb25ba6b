* current_switch_feedback sign bench on the extracted switch, one mismatch sample, @CORNER@ -40 C
.option seed=@SEED@
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @CORNER@_mm
.include @NETLIST@
.temp -40
.param vdd=1.8
