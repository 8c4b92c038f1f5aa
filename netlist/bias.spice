.subckt bias VDD VSS IBIAS EN VDDL ENABLE ENABLE_B BIAS_WE_P BIAS_CTRL_P BIAS_TIA_N BIAS_TIA_P BIAS_MULT_N BIAS_MULT_P BIAS_INT_P BIAS_DAC_N

* enable buffers
xen_in_n enable_in_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_in_p enable_in_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* about 30 clamp gates and 60 fF of route on each output
xen_n ENABLE enable_in_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p ENABLE enable_in_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* also drives the header gate
xen_b_n ENABLE_B ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_b_p ENABLE_B ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* logic supply header
* long channel keeps the off leakage near 25 pA at ff, 70 C, with 320 ohm on at ss, -10 C
xheader VDDL ENABLE_B VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 20 pF holds the droop at the clock edges near 20 mV
* sixteen equal 25 um units, because a MIM generator unit stops at 30 um
xdecouple_0 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_1 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_2 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_3 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_4 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_5 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_6 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_7 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_8 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_9 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_10 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_11 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_12 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_13 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_14 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xdecouple_15 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* nmos reference, self-biased high-swing cascode
* the wide upper device sets the lower one's vds near 0.13 V, so every copy works from 0.3 V
xref_n_low ref_n_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_n_high IBIAS IBIAS ref_n_mid VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* nmos copies, each 10 uA
xwe_low we_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwe_high BIAS_WE_P IBIAS we_mid VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xctrl_low ctrl_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl_high BIAS_CTRL_P IBIAS ctrl_mid VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtia_p_low tia_p_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtia_p_high BIAS_TIA_P IBIAS tia_p_mid VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmult_p_low mult_p_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmult_p_high BIAS_MULT_P IBIAS mult_p_mid VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xint_low int_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint_high BIAS_INT_P IBIAS int_mid VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfeed_low feed_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeed_high ref_p IBIAS feed_mid VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pmos reference, same style
xref_p_high ref_p_mid ref_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_p_low ref_p ref_p ref_p_mid VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* pmos copies, each 10 uA
xtia_n_high tia_n_mid ref_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtia_n_low BIAS_TIA_N ref_p tia_n_mid VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmult_n_high mult_n_mid ref_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmult_n_low BIAS_MULT_N ref_p mult_n_mid VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xdac_high dac_mid ref_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac_low BIAS_DAC_N ref_p dac_mid VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* power-down clamps
* every pmos that can be off is 0.25 um long, since 0.15 um leaks 1 nA/um at ff, 70 C
* the bench still forces IBIAS, and the clamp returns it to VSS
xoff_ibias IBIAS ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_ref_p ref_p ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_we BIAS_WE_P ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_ctrl BIAS_CTRL_P ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_tia_p BIAS_TIA_P ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_mult_p BIAS_MULT_P ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_int BIAS_INT_P ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_tia_n BIAS_TIA_N ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_mult_n BIAS_MULT_N ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_dac BIAS_DAC_N ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
