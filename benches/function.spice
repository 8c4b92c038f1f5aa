* function: period-mean output at 5, 20 and 30 uA, default codes
.include netlist/readout.spice
.include benches/sensor.spice

.param isig=5u rs=1k cdl=20n gain_code=12 offs_code=16
ven en_source 0 {vdd}
.include benches/pins.spice
.include benches/settled.spice

* each run starts the integrator at the ripple's low point for its predicted output, 2.14% of the
* signal below the period mean at typical; 20 uA runs first and sets the gain the others start from
.param vout_start=0.9 p_start=0.5
.ic v(VOUT)={vout_start} v(xchip.P)={p_start}

* klu and reltol 2e-3 move a period mean by 0.11 mV and take 45 % off the run
.options klu reltol=2e-3

.control
set wr_singlescale
* made before the first analysis, so they outlive each run's plot
let gain_estimate = 40e3
let final = 0
foreach current 20u 30u 5u
  alterparam isig=$current
  let start = 0.1 + 0.9786 * gain_estimate * $current
  alterparam vout_start=$&start
  alterparam p_start=0.5
  reset
  tran 100n 301u
  * a run still more than 0.4 mV from its extrapolated final value is run again for 201 us from
  * there, at the same phase, as the transfer does; the rerun's other states start from the
  * operating point and kick VOUT by up to 4 mV. The measurements print to /dev/null, so the
  * bench's figures are the post's.
  meas tran early avg v(VOUT) from=211u to=221u > /dev/null
  meas tran middle avg v(VOUT) from=251u to=261u > /dev/null
  meas tran late avg v(VOUT) from=291u to=301u > /dev/null
  let ratio = 0.6
  if (middle - early) ne 0
    let ratio = (late - middle) / (middle - early)
  end
  if ratio <= 0 or ratio >= 0.95
    let ratio = 0.6
  end
  let final = late + (late - middle) * ratio / (1 - ratio)
  if abs(final - late) > 0.4e-3
    meas tran boundary find v(VOUT) at=300u > /dev/null
    meas tran summing find v(xchip.P) at=300u > /dev/null
    let start = boundary + final - late
    let summing_start = summing
    echo function $current run again from $&start V
    alterparam vout_start=$&start
    alterparam p_start=$&summing_start
    reset
    tran 100n 201u
  end
  let gain_estimate = (final - 0.1) / $current
  wrdata function_{$current}.txt v(VOUT) v(VDD) i(vdd) i(vsensor) i(vmid) v(xchip.OUT) v(VMID)
end
.endc
.end
