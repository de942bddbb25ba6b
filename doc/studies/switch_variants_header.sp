* @CELL@ @BENCH@ bench on the extracted switch, @PROCESS@ @TEMP@ C, mismatch seed @SEED@
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_@PROCESS@.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_@RES@.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_@RES@.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/@PROCESS@.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/@PROCESS@/specialized_cells.spice
.include @NETLIST@
.option seed=@SEED@
.temp @TEMP@
.param vdd=1.8
