* every feedback loop closes here (force pin to sense pin), so the loop benches can break it
.subckt readout VDD VSS IBIAS VMID VWE REF EN
+ GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 OFFS0 OFFS1 OFFS2 OFFS3 OFFS4
+ WE RE CE VOUT HOLD VDDL ENABLE

xbias VDD VSS IBIAS EN VDDL ENABLE ENABLE_B
+ BIAS_WE_P BIAS_CTRL_P BIAS_TIA_N BIAS_TIA_P BIAS_MULT_N BIAS_MULT_P BIAS_INT_P BIAS_DAC_N bias

xclock VDDL VSS REF HOLD GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 OFFS0 OFFS1 OFFS2 OFFS3 OFFS4
+ PHI_S PHI_SB PHI_M PHI_MB M MB PARK PARK_B
+ GAIN0_B GAIN1_B GAIN2_B GAIN3_B GAIN4_B OFFS0_B OFFS1_B OFFS2_B OFFS3_B OFFS4_B clock_gen

* potentiostat
xcontrol VDD VSS VWE RE CE BIAS_CTRL_P ENABLE ENABLE_B ctrl_amp
xbuffer VDD VSS VWE WE WE D BIAS_WE_P ENABLE ENABLE_B we_buffer

* chopped transimpedance
xcommutator VDD VSS D S VMID PHI_S PHI_SB PHI_M PHI_MB PARK PARK_B commutator
xtia VDD VSS S VMID OUT OUT BIAS_TIA_N BIAS_TIA_P ENABLE ENABLE_B tia_amp
xladder VDD VSS S OUT TAP GAIN0 GAIN1 GAIN2 GAIN3 GAIN4
+ GAIN0_B GAIN1_B GAIN2_B GAIN3_B GAIN4_B gain_ladder

* correlator and output
xmultiplier VDD VSS VMID TAP P M MB BIAS_MULT_N BIAS_MULT_P ENABLE ENABLE_B multiplier
xintegrator VDD VSS VMID P VOUT VOUT PARK PARK_B BIAS_INT_P ENABLE ENABLE_B integrator
xdac VDD VSS VMID P OFFS0 OFFS1 OFFS2 OFFS3 OFFS4
+ OFFS0_B OFFS1_B OFFS2_B OFFS3_B OFFS4_B BIAS_DAC_N ENABLE ENABLE_B offset_dac

* estimated wire loads, 0.2 fF/um of route
* pin nets: VMID runs the signal path's length, the codes and clock inputs end at clock_gen
cwire_vmid VMID VSS 160f
cwire_vwe VWE VSS 40f
cwire_ibias IBIAS VSS 20f
cwire_ref REF VSS 20f
cwire_en EN VSS 20f
cwire_hold HOLD VSS 20f
cwire_gain0 GAIN0 VSS 20f
cwire_gain1 GAIN1 VSS 20f
cwire_gain2 GAIN2 VSS 20f
cwire_gain3 GAIN3 VSS 20f
cwire_gain4 GAIN4 VSS 20f
cwire_offs0 OFFS0 VSS 20f
cwire_offs1 OFFS1 VSS 20f
cwire_offs2 OFFS2 VSS 20f
cwire_offs3 OFFS3 VSS 20f
cwire_offs4 OFFS4 VSS 20f
cwire_vddl VDDL VSS 50f
cwire_enable ENABLE VSS 60f
cwire_enable_b ENABLE_B VSS 60f
cwire_bias_we BIAS_WE_P VSS 30f
cwire_bias_ctrl BIAS_CTRL_P VSS 30f
cwire_bias_tia_n BIAS_TIA_N VSS 30f
cwire_bias_tia_p BIAS_TIA_P VSS 30f
cwire_bias_mult_n BIAS_MULT_N VSS 30f
cwire_bias_mult_p BIAS_MULT_P VSS 30f
cwire_bias_int BIAS_INT_P VSS 30f
cwire_bias_dac BIAS_DAC_N VSS 30f
cwire_phi_s PHI_S VSS 20f
cwire_phi_sb PHI_SB VSS 20f
cwire_phi_m PHI_M VSS 20f
cwire_phi_mb PHI_MB VSS 20f
cwire_m M VSS 30f
cwire_mb MB VSS 30f
cwire_park PARK VSS 30f
cwire_park_b PARK_B VSS 30f
cwire_d D VSS 20f
cwire_s S VSS 20f
cwire_out OUT VSS 20f
cwire_tap TAP VSS 20f
cwire_p P VSS 30f
cwire_vout VOUT VSS 40f
cwire_we WE VSS 40f
cwire_re RE VSS 20f
cwire_ce CE VSS 40f
cwire_gain0_b GAIN0_B VSS 20f
cwire_gain1_b GAIN1_B VSS 20f
cwire_gain2_b GAIN2_B VSS 20f
cwire_gain3_b GAIN3_B VSS 20f
cwire_gain4_b GAIN4_B VSS 20f
cwire_offs0_b OFFS0_B VSS 20f
cwire_offs1_b OFFS1_B VSS 20f
cwire_offs2_b OFFS2_B VSS 20f
cwire_offs3_b OFFS3_B VSS 20f
cwire_offs4_b OFFS4_B VSS 20f
.ends readout
