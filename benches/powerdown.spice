* powerdown: supply current with EN low
.include netlist/readout.spice
.include netlist/concorr.spice
.include benches/sensor.spice

.param isig=30u rs=1k cdl=20n gain_code=12 offs_code=16
ven en_source 0 0
.include benches/pins.spice
.include benches/macro.spice

.control
tran 20n 60u
meas tran supply avg i(vdd) from=40u to=60u
let idd_na = abs(supply)*1e9
print idd_na
.endc
.end
