* noise: .noise in the two held phases with per-device spectra, and the integrator's transfer from P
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

* integrator probe, open except in the last .ac
iprobe_p 0 xchip.P dc 0 ac 0

.control
set wr_singlescale
set filetype=binary

* phase A: the sensor current reaches the summing node
op
let tap_step = v(xchip.TAP) - v(VMID)
wrdata noise_tap.txt tap_step
noise v(xchip.TAP) vnoise_input dec 20 1 1meg 1
setplot noise1
write noise_tap_phase_a.raw

* phase B: the front end is parked on VMID
alterparam ref_level=0
reset
noise v(xchip.TAP) vnoise_input dec 20 1 1meg 1
setplot noise3
write noise_tap_phase_b.raw
noise v(VOUT) vnoise_input dec 20 1 1meg 1
setplot noise5
write noise_output_phase_b.raw

* transimpedance from P to VOUT, which divides out of a chopped device's density
alter @iprobe_p[acmag]=1
ac dec 20 1 1meg
let transfer = mag(v(VOUT))
wrdata noise_transfer.txt transfer
.endc
.end
