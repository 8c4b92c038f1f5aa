* model_integrator: VOUT against the current drawn out of P, its VMID share, and R3 C2 from .ac

vdd VDD 0 {vdd}
vss VSS 0 0
.param vmid_level=0.9
vmid vmid_source 0 {vmid_level}
rmid vmid_source VMID 50
vpark PARK 0 0
vpark_b PARK_B 0 {vdd}

* bias lines from the bias block
.include model_bias.spice

isignal P 0 dc 0 ac 1
xintegrator VDD VSS VMID P VOUT VOUT PARK PARK_B BIAS_INT_P ENABLE ENABLE_B integrator
cload VOUT 0 10p
rload VOUT 0 1meg

.control
set wr_singlescale
set numdgt=12
op
let zero_low = v(VOUT)
print zero_low
ac lin 3 1k 3k
let response_real = real(v(VOUT))
let response_imaginary = imag(v(VOUT))
wrdata integrator_ac.txt response_real response_imaginary
dc isignal -1u 5u 0.02u
wrdata integrator_dc.txt v(VOUT)
alterparam vmid_level=1.0
reset
op
let zero_high = v(VOUT)
print zero_high
.endc
.end
