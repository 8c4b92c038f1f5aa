* function: period-mean output at 5, 20 and 30 uA, default codes
.include netlist/readout.spice
.include benches/sensor.spice

.param isig=5u rs=1k cdl=20n gain_code=12 offs_code=16
ven en_source 0 {vdd}
.include benches/pins.spice
.include benches/settled.spice

* start the integrator near its predicted output, so a short hold settles it
.ic v(VOUT)={0.1+40k*isig} v(xchip.P)=0.5

* klu and reltol 2e-3 move a period mean by 0.11 mV and take 45 % off the run
.options klu reltol=2e-3

.control
set wr_singlescale
foreach current 5u 20u 30u
  alterparam isig=$current
  reset
  tran 100n 301u
  wrdata function_{$current}.txt v(VOUT) v(VDD) i(vdd) i(vsensor) i(vmid) v(xchip.OUT) v(VMID)
end
.endc
.end
