* the whole macro, with its wake sequencer acting
xchip VDD VSS IBIAS VMID VWE REF EN GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 OFFS0 OFFS1 OFFS2 OFFS3 OFFS4
+ WE RE CE VOUT READY concorr

* a microcontroller input
cready READY 0 5p

* Breakpoints through each REF rising edge and the 4 ns after it, on nodes of their own. At
* reltol 2e-3 one time step could span a flip-flop's clock edge and its D changing, so the simulated
* counter skipped counts, or a synchroniser's second stage took its first stage's new value.
vstep_first step_first 0 pulse(0 1 1u 0.3n 0.3n 0.3n 10u)
rstep_first step_first 0 1meg
vstep_second step_second 0 pulse(0 1 1.0009u 0.3n 0.3n 0.3n 10u)
rstep_second step_second 0 1meg
vstep_third step_third 0 pulse(0 1 1.002u 1n 1n 1n 10u)
rstep_third step_third 0 1meg
