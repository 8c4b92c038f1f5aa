* model_multiplier_edges: current drawn out of P under clock_gen's M and MB, with TAP a square
* synchronous with M through the ladder tap's source resistance

.param amplitude=0.1
vdd VDD 0 {vdd}
vss VSS 0 0
vmid vmid_source 0 0.9
rmid vmid_source VMID 50

* bias lines from the bias block
.include model_bias.spice

* reference as at the bench pins, high is phase a
vref ref_source 0 pulse(0 {vdd} 1u 2n 2n 4.998u 10u)
rref ref_source REF 1k

* clock_gen on VDD, with the hold inactive and every code low
xclock VDD VSS REF VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ PHI_S PHI_SB PHI_M PHI_MB M MB PARK PARK_B
+ GAIN0_B GAIN1_B GAIN2_B GAIN3_B GAIN4_B OFFS0_B OFFS1_B OFFS2_B OFFS3_B OFFS4_B clock_gen

* tap above VMID in phase a; 2 kohm is near the ladder tap between S and OUT at the centre code.
* TAP moves after M has switched, as the TIA's output does; edges astride M's moved tau_l by 2 ns.
vtap tap_source 0 pulse(0.9 {0.9+amplitude} 1.01u 20n 20n 4.98u 10u)
rtap tap_source TAP 2k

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
cwire_tap TAP VSS 20f
