* multiplier_offset: mean current at P over whole periods, TAP at VMID, M and MB from the clock generator
.include $ROOT/netlist/clock_gen.spice

vdd VDD 0 {vdd}
vss VSS 0 0
vmid vmid_source 0 0.9
rmid vmid_source VMID 50
vtap tap_source 0 0.9
rtap tap_source TAP 1k
ven ENABLE 0 {vdd}
venb ENABLE_B 0 0

* bias lines from bench sources, 10 Mohm across each
imultn 0 BIAS_MULT_N 10u
rmultn BIAS_MULT_N 0 10meg
imultp BIAS_MULT_P 0 10u
rmultp BIAS_MULT_P VDD 10meg

* reference through the bench pin's 1 kohm with 2 ns edges; M follows REF
vref ref_source 0 pulse(0 {vdd} 1u 2n 2n 4.998u 10u)
rref ref_source REF 1k
xclock VDD VSS REF VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ phi_s phi_sb phi_m phi_mb M MB park park_b
+ gain0_b gain1_b gain2_b gain3_b gain4_b offs0_b offs1_b offs2_b offs3_b offs4_b clock_gen
cwire_m M VSS 30f
cwire_mb MB VSS 30f

* the integrator holds P at its input level, 5/9 of VMID
vp P 0 0.5
xmultiplier VDD VSS VMID TAP P M MB BIAS_MULT_N BIAS_MULT_P ENABLE ENABLE_B multiplier

.options reltol=1e-4
.control
tran 1n 41u
meas tran p_mean avg i(vp) from=21u to=41u
let p_current_na = p_mean * 1e9
let p_offset_na = abs(p_mean) * 1e9
print p_current_na
print p_offset_na

* the chopped offset, a square at P: half the difference of the phase means
meas tran phase_a_first avg i(vp) from=21u to=26u
meas tran phase_b_first avg i(vp) from=26u to=31u
meas tran phase_a_second avg i(vp) from=31u to=36u
meas tran phase_b_second avg i(vp) from=36u to=41u
let p_chopped_na = (phase_a_first + phase_a_second - phase_b_first - phase_b_second) * 0.25e9
print p_chopped_na
.endc
.end
