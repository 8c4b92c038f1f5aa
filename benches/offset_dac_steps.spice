* offset_dac_steps: code-to-code steps of the current into P over all 32 codes, P at the integrator's input

.param code=16
vdd VDD 0 {vdd}
vss VSS 0 0
vmid vmid_source 0 0.9
rmid vmid_source VMID 50

* dac line from the bias block
ibias VDD BIAS_DAC_N 10u
rbias BIAS_DAC_N 0 10meg

* enable through the enable buffers' output resistance
venable enable_source 0 {vdd}
renable enable_source ENABLE 1k
venable_b enable_b_source 0 0
renable_b enable_b_source ENABLE_B 1k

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

* the integrator holds P at 5/9 of VMID
vp P 0 0.5
xdac VDD VSS VMID P OFFS0 OFFS1 OFFS2 OFFS3 OFFS4
+ OFFS0_B OFFS1_B OFFS2_B OFFS3_B OFFS4_B BIAS_DAC_N ENABLE ENABLE_B offset_dac

.control
set numdgt=8
let into = vector(32)
let dumped = vector(32)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  op
  let into[$code] = i(vp)
  let dumped[$code] = i(vmid)
end
let steps = into[1,31] - into[0,30]
let step_na = mean(steps)*1e9
let step_error_lsb = vecmax(abs(steps/mean(steps) - 1))
* each dump's current with only its bit dumped, against the bit's share of the full scale
let dump0_na = dumped[30]*1e9
let dump1_na = dumped[29]*1e9
let dump2_na = dumped[27]*1e9
let dump3_na = dumped[23]*1e9
let dump4_na = dumped[15]*1e9
print step_na dump0_na dump1_na dump2_na dump3_na dump4_na
print step_error_lsb
.endc
.end
