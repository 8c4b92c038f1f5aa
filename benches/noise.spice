* noise: .noise in the two held phases, for the input-referred noise estimate
.include netlist/readout.spice
.include benches/sensor.spice

.param isig=20u rs=1k cdl=20n gain_code=12 offs_code=16
ven en_source 0 {vdd}
.include benches/pins.spice
.include benches/settled.spice
.param ref_level={vdd}

* .noise needs an input source with an ac value; the figures are referred to the input afterwards
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

.control
set wr_singlescale

* phase A: the sensor current reaches the summing node
op
let tap_step = v(xchip.TAP) - v(VMID)
wrdata noise_tap.txt tap_step
noise v(xchip.TAP) vnoise_input dec 20 1 1meg
setplot noise1
wrdata noise_tap_phase_a.txt onoise_spectrum

* phase B: the front end is parked on VMID
alterparam ref_level=0
reset
noise v(xchip.TAP) vnoise_input dec 20 1 1meg
setplot noise3
wrdata noise_tap_phase_b.txt onoise_spectrum
noise v(VOUT) vnoise_input dec 20 1 1meg
setplot noise5
wrdata noise_output_phase_b.txt onoise_spectrum
.endc
.end
