.subckt we_buffer VDD VSS VWE WE WE_SENSE D BIAS_WE_P ENABLE ENABLE_B

* bias line diode and tail
xbias_diode BIAS_WE_P BIAS_WE_P VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* twice the line, 20 uA, from four units of the diode's size
* the pair's gm sets how far the mirrors' noise reaches WE
xtail tail BIAS_WE_P VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* input pair
* minimum length and wide, for the lowest vsg: at four times the first cut's width it leaves
* the tail 0.2 V at ss, -10 C and 1.62 V; 80/0.3 um, the same area, left it 44 mV
xinput_sense sense_drain WE_SENSE tail VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58
xinput_ref ref_drain VWE tail VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* nmos diodes and mirrors, self-cascoded
* each copy is a long lower device under a wide upper one, so every lower drain sits near 80 mV
* whatever the upper drain does; plain mirrors left 4 to 6 mV of systematic offset
* four times the first cut's width at four times its current: same overdrive, a quarter of the noise power
xdiode_sense_high sense_drain sense_drain diode_sense_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xdiode_sense_low diode_sense_mid sense_drain VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode_ref_high ref_drain ref_drain diode_ref_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xdiode_ref_low diode_ref_mid ref_drain VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xturn_high turn sense_drain turn_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xturn_low turn_mid sense_drain VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink_high gate ref_drain sink_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsink_low sink_mid ref_drain VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pmos mirror to the output, self-cascoded
* small gate area keeps the turn pole clear of the loop crossing
* the output still reaches 1.33 V at 1.62 V, above the 1.31 V gate the cascode needs
xturn_diode_high turn turn turn_diode_mid VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xturn_diode_low turn_diode_mid turn VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsource_high gate turn source_mid VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xsource_low source_mid turn VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* dominant pole on the cascode gate, 5 pF
* six times the first cut's, for four times the gm and the larger pair's drain pole; 3.2 pF left
* 55 deg at fast_hot. The loop still crosses far above the cell's rs cdl zero
* four 25 um units, since the kit's generator stops at 30 um a side
xcompensation1 gate VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcompensation2 gate VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcompensation3 gate VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcompensation4 gate VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* cascode
* wide lvt keeps the gate at 1.31 V for 30 uA at ss, -10 C
xcascode D gate WE VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58

* power-down clamps
xoff_bias BIAS_WE_P ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_turn turn ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_gate gate ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends we_buffer
