* readout with the wake sequence done: HOLD low, as the sequencer leaves it once READY is high
* Benches that start settled use this bench-level top, because from an operating point with EN
* high the sequencer would sit in reset and hold C2 shorted.
xchip VDD VSS IBIAS VMID VWE REF EN GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 OFFS0 OFFS1 OFFS2 OFFS3 OFFS4
+ WE RE CE VOUT VSS VDDL ENABLE readout
