* bias lines and enables from the bias block, IBIAS fed as at the bench pins
* The lines set the multiplier's gm and the TIA's pole, so the blocks take them from the bias block as
* the channel does; bench sources of 10 uA with 10 Mohm across them left the fast corner's gain low.

vpins pins 0 {vdd}
iibias pins IBIAS 10u
ribias pins IBIAS 10meg
ven en_source 0 {vdd}
ren en_source EN 1k
xbias VDD VSS IBIAS EN VDDL ENABLE ENABLE_B
+ BIAS_WE_P BIAS_CTRL_P BIAS_TIA_N BIAS_TIA_P BIAS_MULT_N BIAS_MULT_P BIAS_INT_P BIAS_DAC_N bias

* wire loads as at the top level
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
