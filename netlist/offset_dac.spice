.subckt offset_dac VDD VSS VMID P OFFS0 OFFS1 OFFS2 OFFS3 OFFS4 OFFS0_B OFFS1_B OFFS2_B OFFS3_B OFFS4_B BIAS_DAC_N ENABLE ENABLE_B

* kit copies made with m share one mismatch draw, so mult=m scales that draw to the whole array.

* 10 uA line to 400 nA, then 80 nA pmos units, one w=1 l=4 device each
xline BIAS_DAC_N BIAS_DAC_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25 mult=25 ; 25 units of 400 nA
xfeed reference BIAS_DAC_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 400 nA
xreference reference reference VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5 ; five units of 80 nA

* 8 nA units, 2^k for bit k, each its own stack so that each draws its own mismatch and LVS sees
* whole units
xbit0_0 VDD reference bit0 offset_dac_unit

xbit1_0 VDD reference bit1 offset_dac_unit
xbit1_1 VDD reference bit1 offset_dac_unit

xbit2_0 VDD reference bit2 offset_dac_unit
xbit2_1 VDD reference bit2 offset_dac_unit
xbit2_2 VDD reference bit2 offset_dac_unit
xbit2_3 VDD reference bit2 offset_dac_unit

xbit3_0 VDD reference bit3 offset_dac_unit
xbit3_1 VDD reference bit3 offset_dac_unit
xbit3_2 VDD reference bit3 offset_dac_unit
xbit3_3 VDD reference bit3 offset_dac_unit
xbit3_4 VDD reference bit3 offset_dac_unit
xbit3_5 VDD reference bit3 offset_dac_unit
xbit3_6 VDD reference bit3 offset_dac_unit
xbit3_7 VDD reference bit3 offset_dac_unit

xbit4_0 VDD reference bit4 offset_dac_unit
xbit4_1 VDD reference bit4 offset_dac_unit
xbit4_2 VDD reference bit4 offset_dac_unit
xbit4_3 VDD reference bit4 offset_dac_unit
xbit4_4 VDD reference bit4 offset_dac_unit
xbit4_5 VDD reference bit4 offset_dac_unit
xbit4_6 VDD reference bit4 offset_dac_unit
xbit4_7 VDD reference bit4 offset_dac_unit
xbit4_8 VDD reference bit4 offset_dac_unit
xbit4_9 VDD reference bit4 offset_dac_unit
xbit4_10 VDD reference bit4 offset_dac_unit
xbit4_11 VDD reference bit4 offset_dac_unit
xbit4_12 VDD reference bit4 offset_dac_unit
xbit4_13 VDD reference bit4 offset_dac_unit
xbit4_14 VDD reference bit4 offset_dac_unit
xbit4_15 VDD reference bit4 offset_dac_unit

* each bit to p or dumped to vmid through transmission gates: an nfet alone, gate at VDD, left
* the dumped stacks in triode at slow_cold
xbit0_to_p_n output OFFS0 bit0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes at low p
xbit0_to_p_p output OFFS0_B bit0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide for its body effect
xbit0_dump_n VMID OFFS0_B bit0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0_dump_p VMID OFFS0 bit0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xbit1_to_p_n output OFFS1 bit1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_to_p_p output OFFS1_B bit1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1_dump_n VMID OFFS1_B bit1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_dump_p VMID OFFS1 bit1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xbit2_to_p_n output OFFS2 bit2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_to_p_p output OFFS2_B bit2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit2_dump_n VMID OFFS2_B bit2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_dump_p VMID OFFS2 bit2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xbit3_to_p_n output OFFS3 bit3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3_to_p_p output OFFS3_B bit3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_dump_n VMID OFFS3_B bit3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3_dump_p VMID OFFS3 bit3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xbit4_to_p_n output OFFS4 bit4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4_to_p_p output OFFS4_B bit4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_dump_n VMID OFFS4_B bit4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4_dump_p VMID OFFS4 bit4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the bits reach p through one gate that opens in power-down: there the complements from vddl
* fall, so a clear bit's dump and p pfets both conduct and vmid fed 54 nA into p
xoutput_n output ENABLE P VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutput_p output ENABLE_B P VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed 128 nA drawn from p, so code 16 is zero
xzero_0 VDD reference zero_mirror offset_dac_unit
xzero_1 VDD reference zero_mirror offset_dac_unit
xzero_2 VDD reference zero_mirror offset_dac_unit
xzero_3 VDD reference zero_mirror offset_dac_unit
xzero_4 VDD reference zero_mirror offset_dac_unit
xzero_5 VDD reference zero_mirror offset_dac_unit
xzero_6 VDD reference zero_mirror offset_dac_unit
xzero_7 VDD reference zero_mirror offset_dac_unit
xzero_8 VDD reference zero_mirror offset_dac_unit
xzero_9 VDD reference zero_mirror offset_dac_unit
xzero_10 VDD reference zero_mirror offset_dac_unit
xzero_11 VDD reference zero_mirror offset_dac_unit
xzero_12 VDD reference zero_mirror offset_dac_unit
xzero_13 VDD reference zero_mirror offset_dac_unit
xzero_14 VDD reference zero_mirror offset_dac_unit
xzero_15 VDD reference zero_mirror offset_dac_unit
xzero_mirror zero_mirror zero_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzero_sink P zero_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xoff_line BIAS_DAC_N ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_reference reference ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_zero zero_mirror ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends offset_dac

* one 8 nA unit: two w=1.15 l=19 devices in series, inside the kit's longest pfet bin (l 8 to 20.2);
* 44 um2 of gate as the eleven-device unit had. Each in its own diffusion, a well tap row between.
.subckt offset_dac_unit VDD GATE DRAIN
x0 middle GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.15 l=19 ad=0.69 as=0.69 pd=3.5 ps=3.5 ; l sets 8 nA
x1 DRAIN GATE middle VDD sky130_fd_pr__pfet_01v8 w=1.15 l=19 ad=0.69 as=0.69 pd=3.5 ps=3.5
.ends offset_dac_unit
