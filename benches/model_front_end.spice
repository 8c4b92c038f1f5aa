* model_front_end: TAP under clock_gen's phases, from the working electrode through we_buffer,
* the commutator, tia_amp and gain_ladder, into the multiplier with P held at vp

.param isig=15u code=12 ref_level=0
vdd VDD 0 {vdd}
vss VSS 0 0
vmid vmid_source 0 0.9
rmid vmid_source VMID 50
vwe vwe_source 0 0.65
rwe vwe_source VWE 50

* bias lines from the bias block
.include model_bias.spice

* reference as at the bench pins, high is phase a; ref_level holds a phase for op
vref ref_source 0 dc {ref_level} pulse(0 {vdd} 1u 1n 1n 4.999u 10u)
rref ref_source REF 1k

* gain code bits
vgain0 gain0_source 0 {vdd*(floor(code/1) - 2*floor(code/2))}
rgain0 gain0_source GAIN0 1k
vgain1 gain1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rgain1 gain1_source GAIN1 1k
vgain2 gain2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rgain2 gain2_source GAIN2 1k
vgain3 gain3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rgain3 gain3_source GAIN3 1k
vgain4 gain4_source 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rgain4 gain4_source GAIN4 1k

* clock_gen on VDD, with the hold inactive
xclock VDD VSS REF VSS GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 VSS VSS VSS VSS VSS
+ PHI_S PHI_SB PHI_M PHI_MB M MB PARK PARK_B
+ GAIN0_B GAIN1_B GAIN2_B GAIN3_B GAIN4_B OFFS0_B OFFS1_B OFFS2_B OFFS3_B OFFS4_B clock_gen

* working electrode: the cell's double layer and its faradaic current
xbuffer VDD VSS VWE WE WE D BIAS_WE_P ENABLE ENABLE_B we_buffer
cdl WE 0 20n
cpad WE 0 10p
isensor WE 0 {isig}

* chopped transimpedance
xcommutator VDD VSS D S VMID PHI_S PHI_SB PHI_M PHI_MB PARK PARK_B commutator
xtia VDD VSS S VMID OUT OUT BIAS_TIA_N BIAS_TIA_P ENABLE ENABLE_B tia_amp
xladder VDD VSS S OUT TAP GAIN0 GAIN1 GAIN2 GAIN3 GAIN4
+ GAIN0_B GAIN1_B GAIN2_B GAIN3_B GAIN4_B gain_ladder

* the integrator holds P at vp, 5/9 of VMID
vp P 0 0.5
xmultiplier VDD VSS VMID TAP P M MB BIAS_MULT_N BIAS_MULT_P ENABLE ENABLE_B multiplier

* wire loads as at the top level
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
cwire_we WE VSS 40f
cwire_gain0_b GAIN0_B VSS 20f
cwire_gain1_b GAIN1_B VSS 20f
cwire_gain2_b GAIN2_B VSS 20f
cwire_gain3_b GAIN3_B VSS 20f
cwire_gain4_b GAIN4_B VSS 20f
