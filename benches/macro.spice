* the whole macro, with its wake sequencer acting
xchip VDD VSS IBIAS VMID VWE REF EN GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 OFFS0 OFFS1 OFFS2 OFFS3 OFFS4
+ WE RE CE VOUT READY concorr

* a microcontroller input
cready READY 0 5p
