* model_offset_dac: current into P of every offset code

.param code=16
vdd VDD 0 {vdd}
vss VSS 0 0
vmid vmid_source 0 0.9
rmid vmid_source VMID 50

* bias lines from the bias block
.include model_bias.spice

* code bits and their complements
voffs0 OFFS0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
voffs0_b OFFS0_B 0 {vdd*(1 - (floor(code/1) - 2*floor(code/2)))}
voffs1 OFFS1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
voffs1_b OFFS1_B 0 {vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
voffs2 OFFS2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
voffs2_b OFFS2_B 0 {vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
voffs3 OFFS3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
voffs3_b OFFS3_B 0 {vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
voffs4 OFFS4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
voffs4_b OFFS4_B 0 {vdd*(1 - (floor(code/16) - 2*floor(code/32)))}

* the integrator holds P at vp, 5/9 of VMID
vp P 0 0.5
xdac VDD VSS VMID P OFFS0 OFFS1 OFFS2 OFFS3 OFFS4
+ OFFS0_B OFFS1_B OFFS2_B OFFS3_B OFFS4_B BIAS_DAC_N ENABLE ENABLE_B offset_dac

.control
set numdgt=12
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  op
  let into_$code = i(vp)
  print into_$code
end
.endc
.end
