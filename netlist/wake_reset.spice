.subckt wake_reset VDD VSS ENABLE VDDL RESET_B READY

* powered in power-down: each device that is off there is 0.5 um long, since a 0.15 um pfet
* leaks 30 nA/um at ff, 70 C and a 0.5 um one only its junctions' few pA

* reset while ENABLE is low or VDDL is below about VDD - |vtp|
* long, so it barely leaks when awake
xenable_p held ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* short on purpose: its low threshold sets the release near VDD - 0.55 V at ff, 70 C; on in
* power-down, and its 60 nA of leakage flows only when awake
xvalid_p held VDDL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ENABLE in series, so no current flows in power-down whatever VDDL has decayed to; long, off there
xenable_n held ENABLE stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak, the slow release
xvalid_n stack VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitance slows the held node, so the release comes once VDDL has settled, 30 to 60 ns after EN
xdelay_c VSS held VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* three inverters square the slow edge; long, one of each pair is off in power-down
xsquare1_n square_1 held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare1_p square_1 held VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsquare2_n square_2 square_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare2_p square_2 square_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the synchroniser's reset pins and the wire in a few ns
xreset_n RESET_B square_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_p RESET_B square_2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* READY low in reset and in power-down, when the sequencer's VDDL may be gone; long, off when awake
xready_n READY held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wake_reset
