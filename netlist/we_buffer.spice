.subckt we_buffer VDD VSS VWE WE WE_SENSE D BIAS_WE_P ENABLE ENABLE_B

* bias line diode and tail
xbias_diode BIAS_WE_P BIAS_WE_P VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* half the line, 5 uA, from one of the diode's two units
xtail tail BIAS_WE_P VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* minimum length and wide, for the lowest vsg: 0.78 V at ss, -10 C leaves the tail 0.2 V at 1.62 V
xinput_sense sense_drain WE_SENSE tail VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinput_ref ref_drain VWE tail VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* nmos diodes and mirrors, self-cascoded
* each copy is a long lower device under a wide upper one, so every lower drain sits near 80 mV
* whatever the upper drain does; plain mirrors left 4 to 6 mV of systematic offset
xdiode_sense_high sense_drain sense_drain diode_sense_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode_sense_low diode_sense_mid sense_drain VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_ref_high ref_drain ref_drain diode_ref_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode_ref_low diode_ref_mid ref_drain VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xturn_high turn sense_drain turn_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xturn_low turn_mid sense_drain VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_high gate ref_drain sink_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink_low sink_mid ref_drain VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos mirror to the output, self-cascoded
* small gate area keeps the turn pole clear of the loop crossing
* the output still reaches 1.33 V at 1.62 V, above the 1.31 V gate the cascode needs
xturn_diode_high turn turn turn_diode_mid VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xturn_diode_low turn_diode_mid turn VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource_high gate turn source_mid VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource_low source_mid turn VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dominant pole on the cascode gate, 0.8 pF
* the loop then crosses near 2 MHz at 5 uA, far above the cell's rs cdl zero, and stays clear of the pad pole at 30 uA
xcompensation gate VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* cascode
* wide lvt keeps the gate at 1.31 V for 30 uA at ss, -10 C
xcascode D gate WE VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58

* power-down clamps
xoff_bias BIAS_WE_P ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_turn turn ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_gate gate ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends we_buffer
