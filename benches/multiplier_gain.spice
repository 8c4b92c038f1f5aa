* multiplier_gain: mean current drawn out of P under M and MB against the static sweep with M held
.include netlist/multiplier.spice
.include netlist/clock_gen.spice

.param step=0.2 ref_phase=0
vdd VDD 0 {vdd}
vss VSS 0 0
vmid vmid_source 0 0.9
rmid vmid_source VMID 50
ven ENABLE 0 {vdd}
venb ENABLE_B 0 0

* bias lines from bench sources, 10 Mohm across each
imultn 0 BIAS_MULT_N 10u
rmultn BIAS_MULT_N 0 10meg
imultp BIAS_MULT_P 0 10u
rmultp BIAS_MULT_P VDD 10meg

* reference through the bench pin's 1 kohm with 2 ns edges; M follows REF
vref ref_source 0 dc {vdd*ref_phase} pulse(0 {vdd} 1u 2n 2n 4.998u 10u)
rref ref_source REF 1k
xclock VDD VSS REF VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ phi_s phi_sb phi_m phi_mb M MB park park_b
+ gain0_b gain1_b gain2_b gain3_b gain4_b offs0_b offs1_b offs2_b offs3_b offs4_b clock_gen
cwire_m M VSS 30f
cwire_mb MB VSS 30f

* TAP steps up by step in phase a, as the TIA output does, through the ladder's tap impedance
vtap tap_source 0 dc 0.9 pulse(0.9 {0.9+step} 1u 2n 2n 4.998u 10u)
rtap tap_source TAP 2k

* the integrator holds P at its input level, 5/9 of VMID
vp P 0 0.5
xmultiplier VDD VSS VMID TAP P M MB BIAS_MULT_N BIAS_MULT_P ENABLE ENABLE_B multiplier

.options reltol=1e-4
.control
tran 1n 41u
meas tran switched_signal avg i(vp) from=21u to=41u
let switched_signal_na = switched_signal * 1e9
print switched_signal_na
alterparam step=0
reset
tran 1n 41u
meas tran switched_zero avg i(vp) from=21u to=41u
let switched_zero_na = switched_zero * 1e9
print switched_zero_na

* static sweeps with REF held, phase a then phase b
alterparam ref_phase=1
reset
dc vtap 0.9 1.1 0.01
let static_a_na = (i(vp)[0] - i(vp)[20]) * 1e9
print static_a_na
alterparam ref_phase=0
reset
dc vtap 0.9 1.1 0.01
let static_b_na = (i(vp)[0] - i(vp)[20]) * 1e9
print static_b_na
.endc
.end
