* function: period-mean output at 5, 20 and 30 uA, default codes
.include netlist/readout.spice
.include benches/sensor.spice

.param isig=5u rs=1k cdl=20n gain_code=12 offs_code=16
ven en_source 0 {vdd}
.include benches/pins.spice
.include benches/settled.spice

* start the integrator near its predicted output, so a short hold settles it
.param vout_shift=0 p_start=0.5
.ic v(VOUT)={0.1+40k*isig+vout_shift} v(xchip.P)={p_start}

* klu and reltol 2e-3 move a period mean by 0.11 mV and take 45 % off the run
.options klu reltol=2e-3

.control
set wr_singlescale
foreach current 5u 20u 30u
  alterparam isig=$current
  alterparam vout_shift=0
  alterparam p_start=0.5
  reset
  tran 100n 301u
  * a corner's gain moves the final level from the prediction; a run whose period means still move
  * is run again for 201 us from its extrapolated final value at the same phase, as the transfer does;
  * the rerun's other states start from the operating point and kick VOUT by up to 4 mV. The
  * measurements print to /dev/null, so the bench's figures are the post's.
  meas tran early avg v(VOUT) from=211u to=221u > /dev/null
  meas tran middle avg v(VOUT) from=251u to=261u > /dev/null
  meas tran late avg v(VOUT) from=291u to=301u > /dev/null
  if abs(late - middle) > 2e-4
    let ratio = (late - middle) / (middle - early)
    if ratio <= 0 or ratio >= 0.95
      let ratio = 0.6
    end
    meas tran boundary find v(VOUT) at=300u > /dev/null
    meas tran summing find v(xchip.P) at=300u > /dev/null
    let shift = boundary + (late - middle) * ratio / (1 - ratio) - v(VOUT)[0]
    let summing_start = summing
    echo function $current run again, shifted by $&shift V
    alterparam vout_shift=$&shift
    alterparam p_start=$&summing_start
    reset
    tran 100n 201u
  end
  wrdata function_{$current}.txt v(VOUT) v(VDD) i(vdd) i(vsensor) i(vmid) v(xchip.OUT) v(VMID)
end
.endc
.end
