* multiplier_headroom: TAP swept to 1.26 V with REF held in each phase, vds and vdsat of the quad and the pair,
* and the nodes that chopper 2 and the mirror swap move between
.include netlist/multiplier.spice
.include netlist/clock_gen.spice

.param ref_phase=1
vdd VDD 0 {vdd}
vss VSS 0 0
vmid vmid_source 0 0.9
rmid vmid_source VMID 50
vtap TAP 0 0.9
ven ENABLE 0 {vdd}
venb ENABLE_B 0 0

* bias lines from bench sources, 10 Mohm across each
imultn 0 BIAS_MULT_N 10u
rmultn BIAS_MULT_N 0 10meg
imultp BIAS_MULT_P 0 10u
rmultp BIAS_MULT_P VDD 10meg

* REF held through the bench pin's 1 kohm, so M and MB come from the clock generator's levels
vref ref_source 0 {vdd*ref_phase}
rref ref_source REF 1k
xclock VDD VSS REF VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ phi_s phi_sb phi_m phi_mb M MB park park_b
+ gain0_b gain1_b gain2_b gain3_b gain4_b offs0_b offs1_b offs2_b offs3_b offs4_b clock_gen

vp P 0 0.5
xmultiplier VDD VSS VMID TAP P M MB BIAS_MULT_N BIAS_MULT_P ENABLE ENABLE_B multiplier

.control
set wr_singlescale
foreach phase 1 0
  alterparam ref_phase=$phase
  reset
  save @m.xmultiplier.xpair_tap.msky130_fd_pr__nfet_01v8[vds] @m.xmultiplier.xpair_tap.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xmultiplier.xpair_vmid.msky130_fd_pr__nfet_01v8[vds] @m.xmultiplier.xpair_vmid.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xmultiplier.xquad1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmultiplier.xquad1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  save @m.xmultiplier.xquad2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmultiplier.xquad2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  save @m.xmultiplier.xquad3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmultiplier.xquad3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  save @m.xmultiplier.xquad4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmultiplier.xquad4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  save xmultiplier.quad_a xmultiplier.quad_b xmultiplier.load_tap xmultiplier.load_vmid M MB
  save xmultiplier.sink_foot xmultiplier.source_foot xmultiplier.mirror_in_foot xmultiplier.mirror_out_foot
  dc vtap 0.9 1.26 0.01
  wrdata multiplier_headroom_{$phase}.txt
+ @m.xmultiplier.xpair_tap.msky130_fd_pr__nfet_01v8[vds] @m.xmultiplier.xpair_tap.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xmultiplier.xpair_vmid.msky130_fd_pr__nfet_01v8[vds] @m.xmultiplier.xpair_vmid.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xmultiplier.xquad1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmultiplier.xquad1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xmultiplier.xquad2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmultiplier.xquad2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xmultiplier.xquad3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmultiplier.xquad3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xmultiplier.xquad4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmultiplier.xquad4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ v(xmultiplier.quad_a) v(xmultiplier.quad_b) v(xmultiplier.load_tap) v(xmultiplier.load_vmid) v(M) v(MB)
+ v(xmultiplier.sink_foot) v(xmultiplier.source_foot) v(xmultiplier.mirror_in_foot) v(xmultiplier.mirror_out_foot)
end
.endc
.end
