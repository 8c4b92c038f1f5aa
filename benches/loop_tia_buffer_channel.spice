TIA output buffer loop in the channel, broken between OUT and FB with the TIA loop closed

.include $ROOT/benches/sensor.spice
.param isig=30u
.param phase_a=1

* supplies and bench pins
vdd VDD 0 {vdd}
iibias VDD IBIAS 10u
ribias VDD IBIAS 10meg
ven en_source 0 {vdd}
ren en_source EN 1k
vvmid vmid_source 0 0.9
rvmid vmid_source VMID 50
vvwe vwe_source 0 0.65
rvwe vwe_source VWE 50

* bias
xbias VDD 0 IBIAS EN VDDL ENABLE ENABLE_B
+ BIAS_WE_P BIAS_CTRL_P BIAS_TIA_N BIAS_TIA_P BIAS_MULT_N BIAS_MULT_P BIAS_INT_P BIAS_DAC_N bias

* diodes on the lines of blocks left out, as in their blocks
xload_mult_p VDD BIAS_MULT_P pmos_load
xload_int VDD BIAS_INT_P pmos_load
xload_mult_n BIAS_MULT_N nmos_load
xload_dac BIAS_DAC_N nmos_load

* front: potentiostat, cell, commutator held in phase a (D to S) or phase b (D to VMID)
xcontrol VDD 0 VWE RE CE BIAS_CTRL_P ENABLE ENABLE_B ctrl_amp
xbuffer VDD 0 VWE WE WE D BIAS_WE_P ENABLE ENABLE_B we_buffer
xcell WE RE CE sensor isig={isig} rs=1k cdl=20n
vphi_s PHI_S 0 {vdd*phase_a}
vphi_sb PHI_SB 0 {vdd*(1-phase_a)}
vphi_m PHI_M 0 {vdd*(1-phase_a)}
vphi_mb PHI_MB 0 {vdd*phase_a}
vlow low 0 0
vhigh high 0 {vdd}
xcommutator VDD 0 D S VMID PHI_S PHI_SB PHI_M PHI_MB low high commutator

* loop under test, probe between OUT (force) and FB (sense); the TIA loop stays closed through
* the ladder as at the top level
vloop sense OUT dc 0 ac 1
iloop 0 OUT dc 0 ac 0
xtia VDD 0 S VMID OUT sense BIAS_TIA_N BIAS_TIA_P ENABLE ENABLE_B tia_amp

* code 12
xladder VDD 0 S OUT TAP low low high high low high high low low high gain_ladder

* multiplier's linear-pair gate on TAP
xnmultiplier VDD TAP multiplier_source 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
imultiplier multiplier_source 0 9u

* estimated wire loads, as in the top
cwire_vddl VDDL 0 50f
cwire_enable ENABLE 0 60f
cwire_enable_b ENABLE_B 0 60f
cwire_bias_we BIAS_WE_P 0 30f
cwire_bias_ctrl BIAS_CTRL_P 0 30f
cwire_bias_tia_n BIAS_TIA_N 0 30f
cwire_bias_tia_p BIAS_TIA_P 0 30f
cwire_d D 0 20f
cwire_s S 0 20f
cwire_out OUT 0 20f
cwire_tap TAP 0 20f
cwire_we WE 0 40f
cwire_re RE 0 20f
cwire_ce CE 0 40f

.subckt pmos_load VDD LINE
xdiode LINE LINE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends pmos_load
.subckt nmos_load LINE
xdiode LINE LINE 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends nmos_load

.control
* phase a at 30 and 5 uA, then phase b at 30 and 5 uA
op
print v(D) v(S) v(OUT) v(TAP)
ac dec 40 10 1g
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 40 10 1g
let vx1 = ac1.v(OUT)
let vy1 = ac1.v(sense)
let iv2 = ac2.vloop#branch
wrdata loop_a_30u.txt vx1 vy1 iv2

alterparam isig=5u
reset
op
print v(D) v(S) v(OUT) v(TAP)
ac dec 40 10 1g
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 40 10 1g
let vx3 = ac3.v(OUT)
let vy3 = ac3.v(sense)
let iv4 = ac4.vloop#branch
wrdata loop_a_5u.txt vx3 vy3 iv4

alterparam phase_a=0
alterparam isig=30u
reset
op
print v(D) v(S) v(OUT) v(TAP)
ac dec 40 10 1g
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 40 10 1g
let vx5 = ac5.v(OUT)
let vy5 = ac5.v(sense)
let iv6 = ac6.vloop#branch
wrdata loop_b_30u.txt vx5 vy5 iv6

alterparam isig=5u
reset
op
print v(D) v(S) v(OUT) v(TAP)
ac dec 40 10 1g
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 40 10 1g
let vx7 = ac7.v(OUT)
let vy7 = ac7.v(sense)
let iv8 = ac8.vloop#branch
wrdata loop_b_5u.txt vx7 vy7 iv8
.endc
.end
