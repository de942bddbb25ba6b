* current_amplifier idle, by branch, tt 27 C (written by generate.py)
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8
.options abstol=1e-14
* current_amplifier (written by thera build)
.subckt current_amplifier VDD VSS IN OUT VC VS EN IBQ IBP ITRIM
XMPB_0 IBP IBP vdd_mpb_0_s vdd_mpb_0_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMPB_1 IBP IBP vdd_mpb_1_s vdd_mpb_1_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMPB_2 IBP IBP vdd_mpb_2_s vdd_mpb_2_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMPB_3 IBP IBP vdd_mpb_3_s vdd_mpb_3_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMPB_4 IBP IBP vdd_mpb_4_s vdd_mpb_4_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMNB_0 IBQ IBQ VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMNB_1 IBQ IBQ VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMNB_2 IBQ IBQ VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMNB_3 IBQ IBQ VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMNBS NB IBP vdd_mnbs_s vdd_mnbs_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMNBD NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMRU_0 IN IN vdd_mru_0_s vdd_mru_0_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMRU_1 IN IN vdd_mru_1_s vdd_mru_1_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMRU_2 IN IN vdd_mru_2_s vdd_mru_2_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMRU_3 IN IN vdd_mru_3_s vdd_mru_3_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMRU_4 IN IN vdd_mru_4_s vdd_mru_4_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMRU_5 IN IN vdd_mru_5_s vdd_mru_5_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMRU_6 IN IN vdd_mru_6_s vdd_mru_6_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMRU_7 IN IN vdd_mru_7_s vdd_mru_7_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMRU_8 IN IN vdd_mru_8_s vdd_mru_8_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMRU_9 IN IN vdd_mru_9_s vdd_mru_9_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMRU_10 IN IN vdd_mru_10_s vdd_mru_10_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMRU_11 IN IN vdd_mru_11_s vdd_mru_11_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMRL_0 VL GLQ IN IN sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMRL_1 VL GLQ IN IN sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMRL_2 VL GLQ IN IN sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMRL_3 VL GLQ IN IN sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMRL_4 VL GLQ IN IN sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMRL_5 VL GLQ IN IN sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMRL_6 VL GLQ IN IN sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMRL_7 VL GLQ IN IN sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMRL_8 VL GLQ IN IN sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMRL_9 VL GLQ IN IN sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMRL_10 VL GLQ IN IN sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMRL_11 VL GLQ IN IN sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMNP_0 VL VL VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMNP_1 VL VL VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMNP_2 VL VL VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMNP_3 VL VL VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMQU_0 INQ INQ vdd_mqu_0_s vdd_mqu_0_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMQU_1 INQ INQ vdd_mqu_1_s vdd_mqu_1_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMQU_2 INQ INQ vdd_mqu_2_s vdd_mqu_2_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMQU_3 INQ INQ vdd_mqu_3_s vdd_mqu_3_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMQL_0 VLQ GLQ INQ INQ sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMQL_1 VLQ GLQ INQ INQ sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMQL_2 VLQ GLQ INQ INQ sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMQL_3 VLQ GLQ INQ INQ sky130_fd_pr__pfet_01v8 W=13 L=0.15
XMQN VLQ VLQ VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMQA1 QAD IBQ QT vdd_mqa1_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQA2 QAO VLQ QT vdd_mqa2_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQL1 QAD QAD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMQL2 QAO QAD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMQT QT IBP vdd_mqt_s vdd_mqt_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMQS GLQ QAO VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMQK GLQ IBP vdd_mqk_s vdd_mqk_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMCU_0 CU IN vdd_mcu_0_s vdd_mcu_0_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMCU_1 CU IN vdd_mcu_1_s vdd_mcu_1_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMCU_2 CU IN vdd_mcu_2_s vdd_mcu_2_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMCU_3 CU IN vdd_mcu_3_s vdd_mcu_3_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMCU_4 CU IN vdd_mcu_4_s vdd_mcu_4_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMCU_5 CU IN vdd_mcu_5_s vdd_mcu_5_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMCU_6 CU IN vdd_mcu_6_s vdd_mcu_6_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMCU_7 CU IN vdd_mcu_7_s vdd_mcu_7_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMCU_8 CU IN vdd_mcu_8_s vdd_mcu_8_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMCU_9 CU IN vdd_mcu_9_s vdd_mcu_9_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMCU_10 CU IN vdd_mcu_10_s vdd_mcu_10_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMCU_11 CU IN vdd_mcu_11_s vdd_mcu_11_b sky130_fd_pr__pfet_01v8 W=13 L=0.25
XMCC ITRIM CG CU CU sky130_fd_pr__pfet_01v8 W=10 L=0.15
XMDM_0 ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMDM_1 ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMDM_2 ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMDM_3 ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMCA1 CA1 CU CT VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XMCA2 CAO IN CT VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XMCL1 CA1 CA1 vdd_mcl1_s vdd_mcl1_b sky130_fd_pr__pfet_01v8 W=2 L=1
XMCL2 CAO CA1 vdd_mcl2_s vdd_mcl2_b sky130_fd_pr__pfet_01v8 W=2 L=1
XMCT CT NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMCS CG CAO vdd_mcs_s vdd_mcs_b sky130_fd_pr__pfet_01v8 W=2 L=1
XMCK CG NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMIS1 G1N IBP vdd_mis1_s vdd_mis1_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMD1_0 G1N G1N VL VL sky130_fd_pr__nfet_01v8 W=6 L=1
XMD1_1 G1N G1N VL VL sky130_fd_pr__nfet_01v8 W=6 L=1
XMD1_2 G1N G1N VL VL sky130_fd_pr__nfet_01v8 W=6 L=1
XMD1_3 G1N G1N VL VL sky130_fd_pr__nfet_01v8 W=6 L=1
XMD1_4 G1N G1N VL VL sky130_fd_pr__nfet_01v8 W=6 L=1
XMD1_5 G1N G1N VL VL sky130_fd_pr__nfet_01v8 W=6 L=1
XMD1_6 G1N G1N VL VL sky130_fd_pr__nfet_01v8 W=6 L=1
XMD1_7 G1N G1N VL VL sky130_fd_pr__nfet_01v8 W=6 L=1
XMIS2 G2N IBP vdd_mis2_s vdd_mis2_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMD2_0 G2N G2N ITRIM ITRIM sky130_fd_pr__nfet_01v8 W=6 L=1
XMD2_1 G2N G2N ITRIM ITRIM sky130_fd_pr__nfet_01v8 W=6 L=1
XMD2_2 G2N G2N ITRIM ITRIM sky130_fd_pr__nfet_01v8 W=6 L=1
XMD2_3 G2N G2N ITRIM ITRIM sky130_fd_pr__nfet_01v8 W=6 L=1
XMD2_4 G2N G2N ITRIM ITRIM sky130_fd_pr__nfet_01v8 W=6 L=1
XMD2_5 G2N G2N ITRIM ITRIM sky130_fd_pr__nfet_01v8 W=6 L=1
XMD2_6 G2N G2N ITRIM ITRIM sky130_fd_pr__nfet_01v8 W=6 L=1
XMD2_7 G2N G2N ITRIM ITRIM sky130_fd_pr__nfet_01v8 W=6 L=1
XMISQ GQ2 IBP vdd_misq_s vdd_misq_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMDQ_0 GQ GQ IBQ IBQ sky130_fd_pr__nfet_01v8 W=6 L=1
XMDQ_1 GQ GQ IBQ IBQ sky130_fd_pr__nfet_01v8 W=6 L=1
XMDQ_2 GQ GQ IBQ IBQ sky130_fd_pr__nfet_01v8 W=6 L=1
XMDQ_3 GQ GQ IBQ IBQ sky130_fd_pr__nfet_01v8 W=6 L=1
XMDQ_4 GQ GQ IBQ IBQ sky130_fd_pr__nfet_01v8 W=6 L=1
XMDQ_5 GQ GQ IBQ IBQ sky130_fd_pr__nfet_01v8 W=6 L=1
XMDQ_6 GQ GQ IBQ IBQ sky130_fd_pr__nfet_01v8 W=6 L=1
XMDQ_7 GQ GQ IBQ IBQ sky130_fd_pr__nfet_01v8 W=6 L=1
XMVI1 VSB VS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2
XMVI2 VSB VS vdd_mvi2_s vdd_mvi2_b sky130_fd_pr__pfet_01v8 W=0.42 L=2
XMT1N G1 VS G2N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMT1P G1 VSB G2N vdd_mt1p_b sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMT2N G2 VS G1N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMT2P G2 VSB G1N vdd_mt2p_b sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMT3N G1 VSB G1N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMT3P G1 VS G1N vdd_mt3p_b sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMT4N G2 VSB G2N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMT4P G2 VS G2N vdd_mt4p_b sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMO1_0 X1 G1 VF VF sky130_fd_pr__nfet_01v8 W=10 L=2
XMO1_1 X1 G1 VF VF sky130_fd_pr__nfet_01v8 W=10 L=2
XMO1_2 X1 G1 VF VF sky130_fd_pr__nfet_01v8 W=10 L=2
XMO1_3 X1 G1 VF VF sky130_fd_pr__nfet_01v8 W=10 L=2
XMO2_0 X2 G2 VF VF sky130_fd_pr__nfet_01v8 W=10 L=2
XMO2_1 X2 G2 VF VF sky130_fd_pr__nfet_01v8 W=10 L=2
XMO2_2 X2 G2 VF VF sky130_fd_pr__nfet_01v8 W=10 L=2
XMO2_3 X2 G2 VF VF sky130_fd_pr__nfet_01v8 W=10 L=2
XMOR_0 XR GQ VF VF sky130_fd_pr__nfet_01v8 W=10 L=2
XMOR_1 XR GQ VF VF sky130_fd_pr__nfet_01v8 W=10 L=2
XES1_0 D1 GE X1 VF sky130_fd_pr__nfet_01v8 W=10 L=0.5
XES1_1 D1 GE X1 VF sky130_fd_pr__nfet_01v8 W=10 L=0.5
XES1_2 D1 GE X1 VF sky130_fd_pr__nfet_01v8 W=10 L=0.5
XES1_3 D1 GE X1 VF sky130_fd_pr__nfet_01v8 W=10 L=0.5
XES2_0 D2 GE X2 VF sky130_fd_pr__nfet_01v8 W=10 L=0.5
XES2_1 D2 GE X2 VF sky130_fd_pr__nfet_01v8 W=10 L=0.5
XES2_2 D2 GE X2 VF sky130_fd_pr__nfet_01v8 W=10 L=0.5
XES2_3 D2 GE X2 VF sky130_fd_pr__nfet_01v8 W=10 L=0.5
XESR_0 N GQ2 XR VF sky130_fd_pr__nfet_01v8 W=10 L=0.5
XESR_1 N GQ2 XR VF sky130_fd_pr__nfet_01v8 W=10 L=0.5
XMSN vdd_msn_d N NG VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMSNB NG NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMF VF NG VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1
XMEI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2
XMEI2 ENB EN vdd_mei2_s vdd_mei2_b sky130_fd_pr__pfet_01v8 W=0.42 L=2
XMETN GE EN GQ2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMETP GE ENB GQ2 vdd_metp_b sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMETD GE ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XMEU1 D1 EN vdd_meu1_s vdd_meu1_b sky130_fd_pr__pfet_01v8 W=0.42 L=1
XMEU2 D2 EN vdd_meu2_s vdd_meu2_b sky130_fd_pr__pfet_01v8 W=0.42 L=1
XMED NG2 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XMBPD VPC VPC vdd_mbpd_s vdd_mbpd_b sky130_fd_pr__pfet_01v8 W=0.5 L=8
XMBPS VPC NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
XMBND VNC VNC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16
XMBNS VNC IBP vdd_mbns_s vdd_mbns_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMPM1_0 Y1 D1 vdd_mpm1_0_s vdd_mpm1_0_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPM1_1 Y1 D1 vdd_mpm1_1_s vdd_mpm1_1_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPC1_0 D1 VPC Y1 vdd_mpc1_0_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMPC1_1 D1 VPC Y1 vdd_mpc1_1_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMPO1_0 Y1O D1 vdd_mpo1_0_s vdd_mpo1_0_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_1 Y1O D1 vdd_mpo1_1_s vdd_mpo1_1_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_2 Y1O D1 vdd_mpo1_2_s vdd_mpo1_2_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_3 Y1O D1 vdd_mpo1_3_s vdd_mpo1_3_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_4 Y1O D1 vdd_mpo1_4_s vdd_mpo1_4_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_5 Y1O D1 vdd_mpo1_5_s vdd_mpo1_5_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_6 Y1O D1 vdd_mpo1_6_s vdd_mpo1_6_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_7 Y1O D1 vdd_mpo1_7_s vdd_mpo1_7_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_8 Y1O D1 vdd_mpo1_8_s vdd_mpo1_8_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_9 Y1O D1 vdd_mpo1_9_s vdd_mpo1_9_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_10 Y1O D1 vdd_mpo1_10_s vdd_mpo1_10_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_11 Y1O D1 vdd_mpo1_11_s vdd_mpo1_11_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_12 Y1O D1 vdd_mpo1_12_s vdd_mpo1_12_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_13 Y1O D1 vdd_mpo1_13_s vdd_mpo1_13_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_14 Y1O D1 vdd_mpo1_14_s vdd_mpo1_14_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_15 Y1O D1 vdd_mpo1_15_s vdd_mpo1_15_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_16 Y1O D1 vdd_mpo1_16_s vdd_mpo1_16_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_17 Y1O D1 vdd_mpo1_17_s vdd_mpo1_17_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_18 Y1O D1 vdd_mpo1_18_s vdd_mpo1_18_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_19 Y1O D1 vdd_mpo1_19_s vdd_mpo1_19_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_20 Y1O D1 vdd_mpo1_20_s vdd_mpo1_20_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_21 Y1O D1 vdd_mpo1_21_s vdd_mpo1_21_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_22 Y1O D1 vdd_mpo1_22_s vdd_mpo1_22_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_23 Y1O D1 vdd_mpo1_23_s vdd_mpo1_23_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_24 Y1O D1 vdd_mpo1_24_s vdd_mpo1_24_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_25 Y1O D1 vdd_mpo1_25_s vdd_mpo1_25_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_26 Y1O D1 vdd_mpo1_26_s vdd_mpo1_26_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_27 Y1O D1 vdd_mpo1_27_s vdd_mpo1_27_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_28 Y1O D1 vdd_mpo1_28_s vdd_mpo1_28_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_29 Y1O D1 vdd_mpo1_29_s vdd_mpo1_29_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_30 Y1O D1 vdd_mpo1_30_s vdd_mpo1_30_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPO1_31 Y1O D1 vdd_mpo1_31_s vdd_mpo1_31_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMQO1_0 OUT VPC Y1O vdd_mqo1_0_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_1 OUT VPC Y1O vdd_mqo1_1_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_2 OUT VPC Y1O vdd_mqo1_2_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_3 OUT VPC Y1O vdd_mqo1_3_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_4 OUT VPC Y1O vdd_mqo1_4_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_5 OUT VPC Y1O vdd_mqo1_5_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_6 OUT VPC Y1O vdd_mqo1_6_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_7 OUT VPC Y1O vdd_mqo1_7_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_8 OUT VPC Y1O vdd_mqo1_8_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_9 OUT VPC Y1O vdd_mqo1_9_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_10 OUT VPC Y1O vdd_mqo1_10_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_11 OUT VPC Y1O vdd_mqo1_11_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_12 OUT VPC Y1O vdd_mqo1_12_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_13 OUT VPC Y1O vdd_mqo1_13_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_14 OUT VPC Y1O vdd_mqo1_14_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_15 OUT VPC Y1O vdd_mqo1_15_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_16 OUT VPC Y1O vdd_mqo1_16_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_17 OUT VPC Y1O vdd_mqo1_17_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_18 OUT VPC Y1O vdd_mqo1_18_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_19 OUT VPC Y1O vdd_mqo1_19_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_20 OUT VPC Y1O vdd_mqo1_20_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_21 OUT VPC Y1O vdd_mqo1_21_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_22 OUT VPC Y1O vdd_mqo1_22_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_23 OUT VPC Y1O vdd_mqo1_23_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_24 OUT VPC Y1O vdd_mqo1_24_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_25 OUT VPC Y1O vdd_mqo1_25_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_26 OUT VPC Y1O vdd_mqo1_26_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_27 OUT VPC Y1O vdd_mqo1_27_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_28 OUT VPC Y1O vdd_mqo1_28_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_29 OUT VPC Y1O vdd_mqo1_29_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_30 OUT VPC Y1O vdd_mqo1_30_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMQO1_31 OUT VPC Y1O vdd_mqo1_31_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMPM2_0 Y2 D2 vdd_mpm2_0_s vdd_mpm2_0_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPM2_1 Y2 D2 vdd_mpm2_1_s vdd_mpm2_1_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPC2_0 D2 VPC Y2 vdd_mpc2_0_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMPC2_1 D2 VPC Y2 vdd_mpc2_1_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMPM3_0 Y3 D2 vdd_mpm3_0_s vdd_mpm3_0_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPM3_1 Y3 D2 vdd_mpm3_1_s vdd_mpm3_1_b sky130_fd_pr__pfet_01v8 W=24 L=0.5
XMPC3_0 NG2 VPC Y3 vdd_mpc3_0_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMPC3_1 NG2 VPC Y3 vdd_mpc3_1_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMNC2_0 NG2 VNC Z2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNC2_1 NG2 VNC Z2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNM2_0 Z2 NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNM2_1 Z2 NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_0 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_1 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_2 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_3 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_4 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_5 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_6 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_7 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_8 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_9 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_10 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_11 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_12 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_13 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_14 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_15 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_16 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_17 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_18 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_19 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_20 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_21 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_22 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_23 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_24 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_25 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_26 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_27 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_28 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_29 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_30 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNO2_31 Z2O NG2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMNQ2_0 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_1 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_2 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_3 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_4 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_5 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_6 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_7 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_8 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_9 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_10 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_11 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_12 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_13 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_14 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_15 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_16 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_17 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_18 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_19 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_20 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_21 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_22 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_23 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_24 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_25 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_26 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_27 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_28 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_29 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_30 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMNQ2_31 OUT VNC Z2O VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMVA1 VAD VC VAT vdd_mva1_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMVA2 VGA S VAT vdd_mva2_b sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMVL1 VAD VAD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMVL2 VGA VAD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMVAT_0 VAT IBP vdd_mvat_0_s vdd_mvat_0_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMVAT_1 VAT IBP vdd_mvat_1_s vdd_mvat_1_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMA DA VGA S VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5
XMSBS SB IBP vdd_msbs_s vdd_msbs_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMPR_0 DA DA vdd_mpr_0_s vdd_mpr_0_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMPR_1 DA DA vdd_mpr_1_s vdd_mpr_1_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMPRO_0 N DA vdd_mpro_0_s vdd_mpro_0_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMPRO_1 N DA vdd_mpro_1_s vdd_mpro_1_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMFLS FD IBP vdd_mfls_s vdd_mfls_b sky130_fd_pr__pfet_01v8 W=4 L=4
XMFLD_0 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_1 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_2 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_3 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_4 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_5 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_6 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_7 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_8 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_9 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_10 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_11 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_12 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_13 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_14 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_15 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_16 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_17 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_18 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_19 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_20 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_21 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_22 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_23 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_24 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_25 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_26 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_27 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_28 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_29 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_30 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLD_31 FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XMFLO DA FD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XRD S SB VSS sky130_fd_pr__res_xhigh_po_0p35 l=123
XRB SB VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=26
XRQ GQ2 GQ VSS sky130_fd_pr__res_xhigh_po_0p35 l=250
XCN N VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=25
XCQ GLQ VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=25
XCQM GLQ QAO sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCM CG CAO sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCV VGA VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
vm_mpb_0_s VDD vdd_mpb_0_s 0
vm_mpb_0_b VDD vdd_mpb_0_b 0
vm_mpb_1_s VDD vdd_mpb_1_s 0
vm_mpb_1_b VDD vdd_mpb_1_b 0
vm_mpb_2_s VDD vdd_mpb_2_s 0
vm_mpb_2_b VDD vdd_mpb_2_b 0
vm_mpb_3_s VDD vdd_mpb_3_s 0
vm_mpb_3_b VDD vdd_mpb_3_b 0
vm_mpb_4_s VDD vdd_mpb_4_s 0
vm_mpb_4_b VDD vdd_mpb_4_b 0
vm_mnbs_s VDD vdd_mnbs_s 0
vm_mnbs_b VDD vdd_mnbs_b 0
vm_mru_0_s VDD vdd_mru_0_s 0
vm_mru_0_b VDD vdd_mru_0_b 0
vm_mru_1_s VDD vdd_mru_1_s 0
vm_mru_1_b VDD vdd_mru_1_b 0
vm_mru_2_s VDD vdd_mru_2_s 0
vm_mru_2_b VDD vdd_mru_2_b 0
vm_mru_3_s VDD vdd_mru_3_s 0
vm_mru_3_b VDD vdd_mru_3_b 0
vm_mru_4_s VDD vdd_mru_4_s 0
vm_mru_4_b VDD vdd_mru_4_b 0
vm_mru_5_s VDD vdd_mru_5_s 0
vm_mru_5_b VDD vdd_mru_5_b 0
vm_mru_6_s VDD vdd_mru_6_s 0
vm_mru_6_b VDD vdd_mru_6_b 0
vm_mru_7_s VDD vdd_mru_7_s 0
vm_mru_7_b VDD vdd_mru_7_b 0
vm_mru_8_s VDD vdd_mru_8_s 0
vm_mru_8_b VDD vdd_mru_8_b 0
vm_mru_9_s VDD vdd_mru_9_s 0
vm_mru_9_b VDD vdd_mru_9_b 0
vm_mru_10_s VDD vdd_mru_10_s 0
vm_mru_10_b VDD vdd_mru_10_b 0
vm_mru_11_s VDD vdd_mru_11_s 0
vm_mru_11_b VDD vdd_mru_11_b 0
vm_mqu_0_s VDD vdd_mqu_0_s 0
vm_mqu_0_b VDD vdd_mqu_0_b 0
vm_mqu_1_s VDD vdd_mqu_1_s 0
vm_mqu_1_b VDD vdd_mqu_1_b 0
vm_mqu_2_s VDD vdd_mqu_2_s 0
vm_mqu_2_b VDD vdd_mqu_2_b 0
vm_mqu_3_s VDD vdd_mqu_3_s 0
vm_mqu_3_b VDD vdd_mqu_3_b 0
vm_mqa1_b VDD vdd_mqa1_b 0
vm_mqa2_b VDD vdd_mqa2_b 0
vm_mqt_s VDD vdd_mqt_s 0
vm_mqt_b VDD vdd_mqt_b 0
vm_mqk_s VDD vdd_mqk_s 0
vm_mqk_b VDD vdd_mqk_b 0
vm_mcu_0_s VDD vdd_mcu_0_s 0
vm_mcu_0_b VDD vdd_mcu_0_b 0
vm_mcu_1_s VDD vdd_mcu_1_s 0
vm_mcu_1_b VDD vdd_mcu_1_b 0
vm_mcu_2_s VDD vdd_mcu_2_s 0
vm_mcu_2_b VDD vdd_mcu_2_b 0
vm_mcu_3_s VDD vdd_mcu_3_s 0
vm_mcu_3_b VDD vdd_mcu_3_b 0
vm_mcu_4_s VDD vdd_mcu_4_s 0
vm_mcu_4_b VDD vdd_mcu_4_b 0
vm_mcu_5_s VDD vdd_mcu_5_s 0
vm_mcu_5_b VDD vdd_mcu_5_b 0
vm_mcu_6_s VDD vdd_mcu_6_s 0
vm_mcu_6_b VDD vdd_mcu_6_b 0
vm_mcu_7_s VDD vdd_mcu_7_s 0
vm_mcu_7_b VDD vdd_mcu_7_b 0
vm_mcu_8_s VDD vdd_mcu_8_s 0
vm_mcu_8_b VDD vdd_mcu_8_b 0
vm_mcu_9_s VDD vdd_mcu_9_s 0
vm_mcu_9_b VDD vdd_mcu_9_b 0
vm_mcu_10_s VDD vdd_mcu_10_s 0
vm_mcu_10_b VDD vdd_mcu_10_b 0
vm_mcu_11_s VDD vdd_mcu_11_s 0
vm_mcu_11_b VDD vdd_mcu_11_b 0
vm_mcl1_s VDD vdd_mcl1_s 0
vm_mcl1_b VDD vdd_mcl1_b 0
vm_mcl2_s VDD vdd_mcl2_s 0
vm_mcl2_b VDD vdd_mcl2_b 0
vm_mcs_s VDD vdd_mcs_s 0
vm_mcs_b VDD vdd_mcs_b 0
vm_mis1_s VDD vdd_mis1_s 0
vm_mis1_b VDD vdd_mis1_b 0
vm_mis2_s VDD vdd_mis2_s 0
vm_mis2_b VDD vdd_mis2_b 0
vm_misq_s VDD vdd_misq_s 0
vm_misq_b VDD vdd_misq_b 0
vm_mvi2_s VDD vdd_mvi2_s 0
vm_mvi2_b VDD vdd_mvi2_b 0
vm_mt1p_b VDD vdd_mt1p_b 0
vm_mt2p_b VDD vdd_mt2p_b 0
vm_mt3p_b VDD vdd_mt3p_b 0
vm_mt4p_b VDD vdd_mt4p_b 0
vm_msn_d VDD vdd_msn_d 0
vm_mei2_s VDD vdd_mei2_s 0
vm_mei2_b VDD vdd_mei2_b 0
vm_metp_b VDD vdd_metp_b 0
vm_meu1_s VDD vdd_meu1_s 0
vm_meu1_b VDD vdd_meu1_b 0
vm_meu2_s VDD vdd_meu2_s 0
vm_meu2_b VDD vdd_meu2_b 0
vm_mbpd_s VDD vdd_mbpd_s 0
vm_mbpd_b VDD vdd_mbpd_b 0
vm_mbns_s VDD vdd_mbns_s 0
vm_mbns_b VDD vdd_mbns_b 0
vm_mpm1_0_s VDD vdd_mpm1_0_s 0
vm_mpm1_0_b VDD vdd_mpm1_0_b 0
vm_mpm1_1_s VDD vdd_mpm1_1_s 0
vm_mpm1_1_b VDD vdd_mpm1_1_b 0
vm_mpc1_0_b VDD vdd_mpc1_0_b 0
vm_mpc1_1_b VDD vdd_mpc1_1_b 0
vm_mpo1_0_s VDD vdd_mpo1_0_s 0
vm_mpo1_0_b VDD vdd_mpo1_0_b 0
vm_mpo1_1_s VDD vdd_mpo1_1_s 0
vm_mpo1_1_b VDD vdd_mpo1_1_b 0
vm_mpo1_2_s VDD vdd_mpo1_2_s 0
vm_mpo1_2_b VDD vdd_mpo1_2_b 0
vm_mpo1_3_s VDD vdd_mpo1_3_s 0
vm_mpo1_3_b VDD vdd_mpo1_3_b 0
vm_mpo1_4_s VDD vdd_mpo1_4_s 0
vm_mpo1_4_b VDD vdd_mpo1_4_b 0
vm_mpo1_5_s VDD vdd_mpo1_5_s 0
vm_mpo1_5_b VDD vdd_mpo1_5_b 0
vm_mpo1_6_s VDD vdd_mpo1_6_s 0
vm_mpo1_6_b VDD vdd_mpo1_6_b 0
vm_mpo1_7_s VDD vdd_mpo1_7_s 0
vm_mpo1_7_b VDD vdd_mpo1_7_b 0
vm_mpo1_8_s VDD vdd_mpo1_8_s 0
vm_mpo1_8_b VDD vdd_mpo1_8_b 0
vm_mpo1_9_s VDD vdd_mpo1_9_s 0
vm_mpo1_9_b VDD vdd_mpo1_9_b 0
vm_mpo1_10_s VDD vdd_mpo1_10_s 0
vm_mpo1_10_b VDD vdd_mpo1_10_b 0
vm_mpo1_11_s VDD vdd_mpo1_11_s 0
vm_mpo1_11_b VDD vdd_mpo1_11_b 0
vm_mpo1_12_s VDD vdd_mpo1_12_s 0
vm_mpo1_12_b VDD vdd_mpo1_12_b 0
vm_mpo1_13_s VDD vdd_mpo1_13_s 0
vm_mpo1_13_b VDD vdd_mpo1_13_b 0
vm_mpo1_14_s VDD vdd_mpo1_14_s 0
vm_mpo1_14_b VDD vdd_mpo1_14_b 0
vm_mpo1_15_s VDD vdd_mpo1_15_s 0
vm_mpo1_15_b VDD vdd_mpo1_15_b 0
vm_mpo1_16_s VDD vdd_mpo1_16_s 0
vm_mpo1_16_b VDD vdd_mpo1_16_b 0
vm_mpo1_17_s VDD vdd_mpo1_17_s 0
vm_mpo1_17_b VDD vdd_mpo1_17_b 0
vm_mpo1_18_s VDD vdd_mpo1_18_s 0
vm_mpo1_18_b VDD vdd_mpo1_18_b 0
vm_mpo1_19_s VDD vdd_mpo1_19_s 0
vm_mpo1_19_b VDD vdd_mpo1_19_b 0
vm_mpo1_20_s VDD vdd_mpo1_20_s 0
vm_mpo1_20_b VDD vdd_mpo1_20_b 0
vm_mpo1_21_s VDD vdd_mpo1_21_s 0
vm_mpo1_21_b VDD vdd_mpo1_21_b 0
vm_mpo1_22_s VDD vdd_mpo1_22_s 0
vm_mpo1_22_b VDD vdd_mpo1_22_b 0
vm_mpo1_23_s VDD vdd_mpo1_23_s 0
vm_mpo1_23_b VDD vdd_mpo1_23_b 0
vm_mpo1_24_s VDD vdd_mpo1_24_s 0
vm_mpo1_24_b VDD vdd_mpo1_24_b 0
vm_mpo1_25_s VDD vdd_mpo1_25_s 0
vm_mpo1_25_b VDD vdd_mpo1_25_b 0
vm_mpo1_26_s VDD vdd_mpo1_26_s 0
vm_mpo1_26_b VDD vdd_mpo1_26_b 0
vm_mpo1_27_s VDD vdd_mpo1_27_s 0
vm_mpo1_27_b VDD vdd_mpo1_27_b 0
vm_mpo1_28_s VDD vdd_mpo1_28_s 0
vm_mpo1_28_b VDD vdd_mpo1_28_b 0
vm_mpo1_29_s VDD vdd_mpo1_29_s 0
vm_mpo1_29_b VDD vdd_mpo1_29_b 0
vm_mpo1_30_s VDD vdd_mpo1_30_s 0
vm_mpo1_30_b VDD vdd_mpo1_30_b 0
vm_mpo1_31_s VDD vdd_mpo1_31_s 0
vm_mpo1_31_b VDD vdd_mpo1_31_b 0
vm_mqo1_0_b VDD vdd_mqo1_0_b 0
vm_mqo1_1_b VDD vdd_mqo1_1_b 0
vm_mqo1_2_b VDD vdd_mqo1_2_b 0
vm_mqo1_3_b VDD vdd_mqo1_3_b 0
vm_mqo1_4_b VDD vdd_mqo1_4_b 0
vm_mqo1_5_b VDD vdd_mqo1_5_b 0
vm_mqo1_6_b VDD vdd_mqo1_6_b 0
vm_mqo1_7_b VDD vdd_mqo1_7_b 0
vm_mqo1_8_b VDD vdd_mqo1_8_b 0
vm_mqo1_9_b VDD vdd_mqo1_9_b 0
vm_mqo1_10_b VDD vdd_mqo1_10_b 0
vm_mqo1_11_b VDD vdd_mqo1_11_b 0
vm_mqo1_12_b VDD vdd_mqo1_12_b 0
vm_mqo1_13_b VDD vdd_mqo1_13_b 0
vm_mqo1_14_b VDD vdd_mqo1_14_b 0
vm_mqo1_15_b VDD vdd_mqo1_15_b 0
vm_mqo1_16_b VDD vdd_mqo1_16_b 0
vm_mqo1_17_b VDD vdd_mqo1_17_b 0
vm_mqo1_18_b VDD vdd_mqo1_18_b 0
vm_mqo1_19_b VDD vdd_mqo1_19_b 0
vm_mqo1_20_b VDD vdd_mqo1_20_b 0
vm_mqo1_21_b VDD vdd_mqo1_21_b 0
vm_mqo1_22_b VDD vdd_mqo1_22_b 0
vm_mqo1_23_b VDD vdd_mqo1_23_b 0
vm_mqo1_24_b VDD vdd_mqo1_24_b 0
vm_mqo1_25_b VDD vdd_mqo1_25_b 0
vm_mqo1_26_b VDD vdd_mqo1_26_b 0
vm_mqo1_27_b VDD vdd_mqo1_27_b 0
vm_mqo1_28_b VDD vdd_mqo1_28_b 0
vm_mqo1_29_b VDD vdd_mqo1_29_b 0
vm_mqo1_30_b VDD vdd_mqo1_30_b 0
vm_mqo1_31_b VDD vdd_mqo1_31_b 0
vm_mpm2_0_s VDD vdd_mpm2_0_s 0
vm_mpm2_0_b VDD vdd_mpm2_0_b 0
vm_mpm2_1_s VDD vdd_mpm2_1_s 0
vm_mpm2_1_b VDD vdd_mpm2_1_b 0
vm_mpc2_0_b VDD vdd_mpc2_0_b 0
vm_mpc2_1_b VDD vdd_mpc2_1_b 0
vm_mpm3_0_s VDD vdd_mpm3_0_s 0
vm_mpm3_0_b VDD vdd_mpm3_0_b 0
vm_mpm3_1_s VDD vdd_mpm3_1_s 0
vm_mpm3_1_b VDD vdd_mpm3_1_b 0
vm_mpc3_0_b VDD vdd_mpc3_0_b 0
vm_mpc3_1_b VDD vdd_mpc3_1_b 0
vm_mva1_b VDD vdd_mva1_b 0
vm_mva2_b VDD vdd_mva2_b 0
vm_mvat_0_s VDD vdd_mvat_0_s 0
vm_mvat_0_b VDD vdd_mvat_0_b 0
vm_mvat_1_s VDD vdd_mvat_1_s 0
vm_mvat_1_b VDD vdd_mvat_1_b 0
vm_msbs_s VDD vdd_msbs_s 0
vm_msbs_b VDD vdd_msbs_b 0
vm_mpr_0_s VDD vdd_mpr_0_s 0
vm_mpr_0_b VDD vdd_mpr_0_b 0
vm_mpr_1_s VDD vdd_mpr_1_s 0
vm_mpr_1_b VDD vdd_mpr_1_b 0
vm_mpro_0_s VDD vdd_mpro_0_s 0
vm_mpro_0_b VDD vdd_mpro_0_b 0
vm_mpro_1_s VDD vdd_mpro_1_s 0
vm_mpro_1_b VDD vdd_mpro_1_b 0
vm_mfls_s VDD vdd_mfls_s 0
vm_mfls_b VDD vdd_mfls_b 0
.ends current_amplifier
vsupply vdd 0 {vdd}
vbias vb 0 {vdd}
ibq vb ibq 1u
ibp ibp 0 0.5u
itrim 0 itrim 0
vctl vc 0 0.5
vsign vs 0 {vdd}
ven en 0 0
iin 0 in 0
vout out 0 0.9
xdut vdd 0 in out vc vs en ibq ibp itrim current_amplifier
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsupply)
let vout = v(out)
let ven = v(en)
wrdata supply.txt idd vout ven
let i_mpb_0_s = i(v.xdut.vm_mpb_0_s)
let i_mpb_0_b = i(v.xdut.vm_mpb_0_b)
let i_mpb_1_s = i(v.xdut.vm_mpb_1_s)
let i_mpb_1_b = i(v.xdut.vm_mpb_1_b)
let i_mpb_2_s = i(v.xdut.vm_mpb_2_s)
let i_mpb_2_b = i(v.xdut.vm_mpb_2_b)
let i_mpb_3_s = i(v.xdut.vm_mpb_3_s)
let i_mpb_3_b = i(v.xdut.vm_mpb_3_b)
let i_mpb_4_s = i(v.xdut.vm_mpb_4_s)
let i_mpb_4_b = i(v.xdut.vm_mpb_4_b)
let i_mnbs_s = i(v.xdut.vm_mnbs_s)
let i_mnbs_b = i(v.xdut.vm_mnbs_b)
let i_mru_0_s = i(v.xdut.vm_mru_0_s)
let i_mru_0_b = i(v.xdut.vm_mru_0_b)
let i_mru_1_s = i(v.xdut.vm_mru_1_s)
let i_mru_1_b = i(v.xdut.vm_mru_1_b)
let i_mru_2_s = i(v.xdut.vm_mru_2_s)
let i_mru_2_b = i(v.xdut.vm_mru_2_b)
let i_mru_3_s = i(v.xdut.vm_mru_3_s)
let i_mru_3_b = i(v.xdut.vm_mru_3_b)
let i_mru_4_s = i(v.xdut.vm_mru_4_s)
let i_mru_4_b = i(v.xdut.vm_mru_4_b)
let i_mru_5_s = i(v.xdut.vm_mru_5_s)
let i_mru_5_b = i(v.xdut.vm_mru_5_b)
let i_mru_6_s = i(v.xdut.vm_mru_6_s)
let i_mru_6_b = i(v.xdut.vm_mru_6_b)
let i_mru_7_s = i(v.xdut.vm_mru_7_s)
let i_mru_7_b = i(v.xdut.vm_mru_7_b)
let i_mru_8_s = i(v.xdut.vm_mru_8_s)
let i_mru_8_b = i(v.xdut.vm_mru_8_b)
let i_mru_9_s = i(v.xdut.vm_mru_9_s)
let i_mru_9_b = i(v.xdut.vm_mru_9_b)
let i_mru_10_s = i(v.xdut.vm_mru_10_s)
let i_mru_10_b = i(v.xdut.vm_mru_10_b)
let i_mru_11_s = i(v.xdut.vm_mru_11_s)
let i_mru_11_b = i(v.xdut.vm_mru_11_b)
let i_mqu_0_s = i(v.xdut.vm_mqu_0_s)
let i_mqu_0_b = i(v.xdut.vm_mqu_0_b)
let i_mqu_1_s = i(v.xdut.vm_mqu_1_s)
let i_mqu_1_b = i(v.xdut.vm_mqu_1_b)
let i_mqu_2_s = i(v.xdut.vm_mqu_2_s)
let i_mqu_2_b = i(v.xdut.vm_mqu_2_b)
let i_mqu_3_s = i(v.xdut.vm_mqu_3_s)
let i_mqu_3_b = i(v.xdut.vm_mqu_3_b)
let i_mqa1_b = i(v.xdut.vm_mqa1_b)
let i_mqa2_b = i(v.xdut.vm_mqa2_b)
let i_mqt_s = i(v.xdut.vm_mqt_s)
let i_mqt_b = i(v.xdut.vm_mqt_b)
let i_mqk_s = i(v.xdut.vm_mqk_s)
let i_mqk_b = i(v.xdut.vm_mqk_b)
let i_mcu_0_s = i(v.xdut.vm_mcu_0_s)
let i_mcu_0_b = i(v.xdut.vm_mcu_0_b)
let i_mcu_1_s = i(v.xdut.vm_mcu_1_s)
let i_mcu_1_b = i(v.xdut.vm_mcu_1_b)
let i_mcu_2_s = i(v.xdut.vm_mcu_2_s)
let i_mcu_2_b = i(v.xdut.vm_mcu_2_b)
let i_mcu_3_s = i(v.xdut.vm_mcu_3_s)
let i_mcu_3_b = i(v.xdut.vm_mcu_3_b)
let i_mcu_4_s = i(v.xdut.vm_mcu_4_s)
let i_mcu_4_b = i(v.xdut.vm_mcu_4_b)
let i_mcu_5_s = i(v.xdut.vm_mcu_5_s)
let i_mcu_5_b = i(v.xdut.vm_mcu_5_b)
let i_mcu_6_s = i(v.xdut.vm_mcu_6_s)
let i_mcu_6_b = i(v.xdut.vm_mcu_6_b)
let i_mcu_7_s = i(v.xdut.vm_mcu_7_s)
let i_mcu_7_b = i(v.xdut.vm_mcu_7_b)
let i_mcu_8_s = i(v.xdut.vm_mcu_8_s)
let i_mcu_8_b = i(v.xdut.vm_mcu_8_b)
let i_mcu_9_s = i(v.xdut.vm_mcu_9_s)
let i_mcu_9_b = i(v.xdut.vm_mcu_9_b)
let i_mcu_10_s = i(v.xdut.vm_mcu_10_s)
let i_mcu_10_b = i(v.xdut.vm_mcu_10_b)
let i_mcu_11_s = i(v.xdut.vm_mcu_11_s)
let i_mcu_11_b = i(v.xdut.vm_mcu_11_b)
let i_mcl1_s = i(v.xdut.vm_mcl1_s)
let i_mcl1_b = i(v.xdut.vm_mcl1_b)
let i_mcl2_s = i(v.xdut.vm_mcl2_s)
let i_mcl2_b = i(v.xdut.vm_mcl2_b)
let i_mcs_s = i(v.xdut.vm_mcs_s)
let i_mcs_b = i(v.xdut.vm_mcs_b)
let i_mis1_s = i(v.xdut.vm_mis1_s)
let i_mis1_b = i(v.xdut.vm_mis1_b)
let i_mis2_s = i(v.xdut.vm_mis2_s)
let i_mis2_b = i(v.xdut.vm_mis2_b)
let i_misq_s = i(v.xdut.vm_misq_s)
let i_misq_b = i(v.xdut.vm_misq_b)
let i_mvi2_s = i(v.xdut.vm_mvi2_s)
let i_mvi2_b = i(v.xdut.vm_mvi2_b)
let i_mt1p_b = i(v.xdut.vm_mt1p_b)
let i_mt2p_b = i(v.xdut.vm_mt2p_b)
let i_mt3p_b = i(v.xdut.vm_mt3p_b)
let i_mt4p_b = i(v.xdut.vm_mt4p_b)
let i_msn_d = i(v.xdut.vm_msn_d)
let i_mei2_s = i(v.xdut.vm_mei2_s)
let i_mei2_b = i(v.xdut.vm_mei2_b)
let i_metp_b = i(v.xdut.vm_metp_b)
let i_meu1_s = i(v.xdut.vm_meu1_s)
let i_meu1_b = i(v.xdut.vm_meu1_b)
let i_meu2_s = i(v.xdut.vm_meu2_s)
let i_meu2_b = i(v.xdut.vm_meu2_b)
let i_mbpd_s = i(v.xdut.vm_mbpd_s)
let i_mbpd_b = i(v.xdut.vm_mbpd_b)
let i_mbns_s = i(v.xdut.vm_mbns_s)
let i_mbns_b = i(v.xdut.vm_mbns_b)
let i_mpm1_0_s = i(v.xdut.vm_mpm1_0_s)
let i_mpm1_0_b = i(v.xdut.vm_mpm1_0_b)
let i_mpm1_1_s = i(v.xdut.vm_mpm1_1_s)
let i_mpm1_1_b = i(v.xdut.vm_mpm1_1_b)
let i_mpc1_0_b = i(v.xdut.vm_mpc1_0_b)
let i_mpc1_1_b = i(v.xdut.vm_mpc1_1_b)
let i_mpo1_0_s = i(v.xdut.vm_mpo1_0_s)
let i_mpo1_0_b = i(v.xdut.vm_mpo1_0_b)
let i_mpo1_1_s = i(v.xdut.vm_mpo1_1_s)
let i_mpo1_1_b = i(v.xdut.vm_mpo1_1_b)
let i_mpo1_2_s = i(v.xdut.vm_mpo1_2_s)
let i_mpo1_2_b = i(v.xdut.vm_mpo1_2_b)
let i_mpo1_3_s = i(v.xdut.vm_mpo1_3_s)
let i_mpo1_3_b = i(v.xdut.vm_mpo1_3_b)
let i_mpo1_4_s = i(v.xdut.vm_mpo1_4_s)
let i_mpo1_4_b = i(v.xdut.vm_mpo1_4_b)
let i_mpo1_5_s = i(v.xdut.vm_mpo1_5_s)
let i_mpo1_5_b = i(v.xdut.vm_mpo1_5_b)
let i_mpo1_6_s = i(v.xdut.vm_mpo1_6_s)
let i_mpo1_6_b = i(v.xdut.vm_mpo1_6_b)
let i_mpo1_7_s = i(v.xdut.vm_mpo1_7_s)
let i_mpo1_7_b = i(v.xdut.vm_mpo1_7_b)
let i_mpo1_8_s = i(v.xdut.vm_mpo1_8_s)
let i_mpo1_8_b = i(v.xdut.vm_mpo1_8_b)
let i_mpo1_9_s = i(v.xdut.vm_mpo1_9_s)
let i_mpo1_9_b = i(v.xdut.vm_mpo1_9_b)
let i_mpo1_10_s = i(v.xdut.vm_mpo1_10_s)
let i_mpo1_10_b = i(v.xdut.vm_mpo1_10_b)
let i_mpo1_11_s = i(v.xdut.vm_mpo1_11_s)
let i_mpo1_11_b = i(v.xdut.vm_mpo1_11_b)
let i_mpo1_12_s = i(v.xdut.vm_mpo1_12_s)
let i_mpo1_12_b = i(v.xdut.vm_mpo1_12_b)
let i_mpo1_13_s = i(v.xdut.vm_mpo1_13_s)
let i_mpo1_13_b = i(v.xdut.vm_mpo1_13_b)
let i_mpo1_14_s = i(v.xdut.vm_mpo1_14_s)
let i_mpo1_14_b = i(v.xdut.vm_mpo1_14_b)
let i_mpo1_15_s = i(v.xdut.vm_mpo1_15_s)
let i_mpo1_15_b = i(v.xdut.vm_mpo1_15_b)
let i_mpo1_16_s = i(v.xdut.vm_mpo1_16_s)
let i_mpo1_16_b = i(v.xdut.vm_mpo1_16_b)
let i_mpo1_17_s = i(v.xdut.vm_mpo1_17_s)
let i_mpo1_17_b = i(v.xdut.vm_mpo1_17_b)
let i_mpo1_18_s = i(v.xdut.vm_mpo1_18_s)
let i_mpo1_18_b = i(v.xdut.vm_mpo1_18_b)
let i_mpo1_19_s = i(v.xdut.vm_mpo1_19_s)
let i_mpo1_19_b = i(v.xdut.vm_mpo1_19_b)
let i_mpo1_20_s = i(v.xdut.vm_mpo1_20_s)
let i_mpo1_20_b = i(v.xdut.vm_mpo1_20_b)
let i_mpo1_21_s = i(v.xdut.vm_mpo1_21_s)
let i_mpo1_21_b = i(v.xdut.vm_mpo1_21_b)
let i_mpo1_22_s = i(v.xdut.vm_mpo1_22_s)
let i_mpo1_22_b = i(v.xdut.vm_mpo1_22_b)
let i_mpo1_23_s = i(v.xdut.vm_mpo1_23_s)
let i_mpo1_23_b = i(v.xdut.vm_mpo1_23_b)
let i_mpo1_24_s = i(v.xdut.vm_mpo1_24_s)
let i_mpo1_24_b = i(v.xdut.vm_mpo1_24_b)
let i_mpo1_25_s = i(v.xdut.vm_mpo1_25_s)
let i_mpo1_25_b = i(v.xdut.vm_mpo1_25_b)
let i_mpo1_26_s = i(v.xdut.vm_mpo1_26_s)
let i_mpo1_26_b = i(v.xdut.vm_mpo1_26_b)
let i_mpo1_27_s = i(v.xdut.vm_mpo1_27_s)
let i_mpo1_27_b = i(v.xdut.vm_mpo1_27_b)
let i_mpo1_28_s = i(v.xdut.vm_mpo1_28_s)
let i_mpo1_28_b = i(v.xdut.vm_mpo1_28_b)
let i_mpo1_29_s = i(v.xdut.vm_mpo1_29_s)
let i_mpo1_29_b = i(v.xdut.vm_mpo1_29_b)
let i_mpo1_30_s = i(v.xdut.vm_mpo1_30_s)
let i_mpo1_30_b = i(v.xdut.vm_mpo1_30_b)
let i_mpo1_31_s = i(v.xdut.vm_mpo1_31_s)
let i_mpo1_31_b = i(v.xdut.vm_mpo1_31_b)
let i_mqo1_0_b = i(v.xdut.vm_mqo1_0_b)
let i_mqo1_1_b = i(v.xdut.vm_mqo1_1_b)
let i_mqo1_2_b = i(v.xdut.vm_mqo1_2_b)
let i_mqo1_3_b = i(v.xdut.vm_mqo1_3_b)
let i_mqo1_4_b = i(v.xdut.vm_mqo1_4_b)
let i_mqo1_5_b = i(v.xdut.vm_mqo1_5_b)
let i_mqo1_6_b = i(v.xdut.vm_mqo1_6_b)
let i_mqo1_7_b = i(v.xdut.vm_mqo1_7_b)
let i_mqo1_8_b = i(v.xdut.vm_mqo1_8_b)
let i_mqo1_9_b = i(v.xdut.vm_mqo1_9_b)
let i_mqo1_10_b = i(v.xdut.vm_mqo1_10_b)
let i_mqo1_11_b = i(v.xdut.vm_mqo1_11_b)
let i_mqo1_12_b = i(v.xdut.vm_mqo1_12_b)
let i_mqo1_13_b = i(v.xdut.vm_mqo1_13_b)
let i_mqo1_14_b = i(v.xdut.vm_mqo1_14_b)
let i_mqo1_15_b = i(v.xdut.vm_mqo1_15_b)
let i_mqo1_16_b = i(v.xdut.vm_mqo1_16_b)
let i_mqo1_17_b = i(v.xdut.vm_mqo1_17_b)
let i_mqo1_18_b = i(v.xdut.vm_mqo1_18_b)
let i_mqo1_19_b = i(v.xdut.vm_mqo1_19_b)
let i_mqo1_20_b = i(v.xdut.vm_mqo1_20_b)
let i_mqo1_21_b = i(v.xdut.vm_mqo1_21_b)
let i_mqo1_22_b = i(v.xdut.vm_mqo1_22_b)
let i_mqo1_23_b = i(v.xdut.vm_mqo1_23_b)
let i_mqo1_24_b = i(v.xdut.vm_mqo1_24_b)
let i_mqo1_25_b = i(v.xdut.vm_mqo1_25_b)
let i_mqo1_26_b = i(v.xdut.vm_mqo1_26_b)
let i_mqo1_27_b = i(v.xdut.vm_mqo1_27_b)
let i_mqo1_28_b = i(v.xdut.vm_mqo1_28_b)
let i_mqo1_29_b = i(v.xdut.vm_mqo1_29_b)
let i_mqo1_30_b = i(v.xdut.vm_mqo1_30_b)
let i_mqo1_31_b = i(v.xdut.vm_mqo1_31_b)
let i_mpm2_0_s = i(v.xdut.vm_mpm2_0_s)
let i_mpm2_0_b = i(v.xdut.vm_mpm2_0_b)
let i_mpm2_1_s = i(v.xdut.vm_mpm2_1_s)
let i_mpm2_1_b = i(v.xdut.vm_mpm2_1_b)
let i_mpc2_0_b = i(v.xdut.vm_mpc2_0_b)
let i_mpc2_1_b = i(v.xdut.vm_mpc2_1_b)
let i_mpm3_0_s = i(v.xdut.vm_mpm3_0_s)
let i_mpm3_0_b = i(v.xdut.vm_mpm3_0_b)
let i_mpm3_1_s = i(v.xdut.vm_mpm3_1_s)
let i_mpm3_1_b = i(v.xdut.vm_mpm3_1_b)
let i_mpc3_0_b = i(v.xdut.vm_mpc3_0_b)
let i_mpc3_1_b = i(v.xdut.vm_mpc3_1_b)
let i_mva1_b = i(v.xdut.vm_mva1_b)
let i_mva2_b = i(v.xdut.vm_mva2_b)
let i_mvat_0_s = i(v.xdut.vm_mvat_0_s)
let i_mvat_0_b = i(v.xdut.vm_mvat_0_b)
let i_mvat_1_s = i(v.xdut.vm_mvat_1_s)
let i_mvat_1_b = i(v.xdut.vm_mvat_1_b)
let i_msbs_s = i(v.xdut.vm_msbs_s)
let i_msbs_b = i(v.xdut.vm_msbs_b)
let i_mpr_0_s = i(v.xdut.vm_mpr_0_s)
let i_mpr_0_b = i(v.xdut.vm_mpr_0_b)
let i_mpr_1_s = i(v.xdut.vm_mpr_1_s)
let i_mpr_1_b = i(v.xdut.vm_mpr_1_b)
let i_mpro_0_s = i(v.xdut.vm_mpro_0_s)
let i_mpro_0_b = i(v.xdut.vm_mpro_0_b)
let i_mpro_1_s = i(v.xdut.vm_mpro_1_s)
let i_mpro_1_b = i(v.xdut.vm_mpro_1_b)
let i_mfls_s = i(v.xdut.vm_mfls_s)
let i_mfls_b = i(v.xdut.vm_mfls_b)
wrdata branches.txt i_mpb_0_s i_mpb_0_b i_mpb_1_s i_mpb_1_b i_mpb_2_s i_mpb_2_b i_mpb_3_s i_mpb_3_b i_mpb_4_s i_mpb_4_b i_mnbs_s i_mnbs_b i_mru_0_s i_mru_0_b i_mru_1_s i_mru_1_b i_mru_2_s i_mru_2_b i_mru_3_s i_mru_3_b i_mru_4_s i_mru_4_b i_mru_5_s i_mru_5_b i_mru_6_s i_mru_6_b i_mru_7_s i_mru_7_b i_mru_8_s i_mru_8_b i_mru_9_s i_mru_9_b i_mru_10_s i_mru_10_b i_mru_11_s i_mru_11_b i_mqu_0_s i_mqu_0_b i_mqu_1_s i_mqu_1_b i_mqu_2_s i_mqu_2_b i_mqu_3_s i_mqu_3_b i_mqa1_b i_mqa2_b i_mqt_s i_mqt_b i_mqk_s i_mqk_b i_mcu_0_s i_mcu_0_b i_mcu_1_s i_mcu_1_b i_mcu_2_s i_mcu_2_b i_mcu_3_s i_mcu_3_b i_mcu_4_s i_mcu_4_b i_mcu_5_s i_mcu_5_b i_mcu_6_s i_mcu_6_b i_mcu_7_s i_mcu_7_b i_mcu_8_s i_mcu_8_b i_mcu_9_s i_mcu_9_b i_mcu_10_s i_mcu_10_b i_mcu_11_s i_mcu_11_b i_mcl1_s i_mcl1_b i_mcl2_s i_mcl2_b i_mcs_s i_mcs_b i_mis1_s i_mis1_b i_mis2_s i_mis2_b i_misq_s i_misq_b i_mvi2_s i_mvi2_b i_mt1p_b i_mt2p_b i_mt3p_b i_mt4p_b i_msn_d i_mei2_s i_mei2_b i_metp_b i_meu1_s i_meu1_b i_meu2_s i_meu2_b i_mbpd_s i_mbpd_b i_mbns_s i_mbns_b i_mpm1_0_s i_mpm1_0_b i_mpm1_1_s i_mpm1_1_b i_mpc1_0_b i_mpc1_1_b i_mpo1_0_s i_mpo1_0_b i_mpo1_1_s i_mpo1_1_b i_mpo1_2_s i_mpo1_2_b i_mpo1_3_s i_mpo1_3_b i_mpo1_4_s i_mpo1_4_b i_mpo1_5_s i_mpo1_5_b i_mpo1_6_s i_mpo1_6_b i_mpo1_7_s i_mpo1_7_b i_mpo1_8_s i_mpo1_8_b i_mpo1_9_s i_mpo1_9_b i_mpo1_10_s i_mpo1_10_b i_mpo1_11_s i_mpo1_11_b i_mpo1_12_s i_mpo1_12_b i_mpo1_13_s i_mpo1_13_b i_mpo1_14_s i_mpo1_14_b i_mpo1_15_s i_mpo1_15_b i_mpo1_16_s i_mpo1_16_b i_mpo1_17_s i_mpo1_17_b i_mpo1_18_s i_mpo1_18_b i_mpo1_19_s i_mpo1_19_b i_mpo1_20_s i_mpo1_20_b i_mpo1_21_s i_mpo1_21_b i_mpo1_22_s i_mpo1_22_b i_mpo1_23_s i_mpo1_23_b i_mpo1_24_s i_mpo1_24_b i_mpo1_25_s i_mpo1_25_b i_mpo1_26_s i_mpo1_26_b i_mpo1_27_s i_mpo1_27_b i_mpo1_28_s i_mpo1_28_b i_mpo1_29_s i_mpo1_29_b i_mpo1_30_s i_mpo1_30_b i_mpo1_31_s i_mpo1_31_b i_mqo1_0_b i_mqo1_1_b i_mqo1_2_b i_mqo1_3_b i_mqo1_4_b i_mqo1_5_b i_mqo1_6_b i_mqo1_7_b i_mqo1_8_b i_mqo1_9_b i_mqo1_10_b i_mqo1_11_b i_mqo1_12_b i_mqo1_13_b i_mqo1_14_b i_mqo1_15_b i_mqo1_16_b i_mqo1_17_b i_mqo1_18_b i_mqo1_19_b i_mqo1_20_b i_mqo1_21_b i_mqo1_22_b i_mqo1_23_b i_mqo1_24_b i_mqo1_25_b i_mqo1_26_b i_mqo1_27_b i_mqo1_28_b i_mqo1_29_b i_mqo1_30_b i_mqo1_31_b i_mpm2_0_s i_mpm2_0_b i_mpm2_1_s i_mpm2_1_b i_mpc2_0_b i_mpc2_1_b i_mpm3_0_s i_mpm3_0_b i_mpm3_1_s i_mpm3_1_b i_mpc3_0_b i_mpc3_1_b i_mva1_b i_mva2_b i_mvat_0_s i_mvat_0_b i_mvat_1_s i_mvat_1_b i_msbs_s i_msbs_b i_mpr_0_s i_mpr_0_b i_mpr_1_s i_mpr_1_b i_mpro_0_s i_mpro_0_b i_mpro_1_s i_mpro_1_b i_mfls_s i_mfls_b
quit
.endc
.end
