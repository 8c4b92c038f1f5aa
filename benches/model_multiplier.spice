* model_multiplier: current drawn out of P against TAP above VMID, quad held in each phase

vdd VDD 0 {vdd}
vss VSS 0 0
vmid vmid_source 0 0.9
rmid vmid_source VMID 50
vtap TAP 0 0.9

* bias lines from the bias block
.include model_bias.spice

* the integrator holds P at vp, 5/9 of VMID
vp P 0 0.5
* phase a with phase=1, M high: the TAP side draws out of P
.param phase=1
vm M 0 {vdd*phase}
vmb MB 0 {vdd*(1-phase)}
xmultiplier VDD VSS VMID TAP P M MB BIAS_MULT_N BIAS_MULT_P ENABLE ENABLE_B multiplier

.control
set wr_singlescale
dc vtap 0.9 1.3 0.01
let drawn = -i(vp)
wrdata multiplier_a.txt drawn
alterparam phase=0
reset
dc vtap 0.9 1.3 0.01
let drawn = -i(vp)
wrdata multiplier_b.txt drawn
.endc
.end
