* concorr macro: the readout and its wake sequencer

.subckt concorr VDD VSS IBIAS VMID VWE REF EN
+ GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 OFFS0 OFFS1 OFFS2 OFFS3 OFFS4
+ WE RE CE VOUT READY

xreadout VDD VSS IBIAS VMID VWE REF EN GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 OFFS0 OFFS1 OFFS2 OFFS3 OFFS4
+ WE RE CE VOUT HOLD VDDL ENABLE readout

* wake sequence
xreset VDD VSS ENABLE VDDL RESET_B READY wake_reset
xsequencer VDDL VSS REF RESET_B HOLD READY sequencer

* estimated wire loads
cwire_hold HOLD VSS 30f
cwire_reset_b RESET_B VSS 20f
cwire_ready READY VSS 40f
.ends concorr
