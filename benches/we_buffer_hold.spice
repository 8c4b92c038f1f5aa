* we_buffer_hold: working electrode held at VWE, 5 and 30 uA out of WE

vdd VDD 0 {vdd}
vvwe vwe_source 0 0.65
rvwe vwe_source VWE 50
vvmid vmid_source 0 0.9
rdrain vmid_source D 1.4k

* bias line sunk as from the bias block
ibias BIAS_WE_P 0 10u
rbias BIAS_WE_P 0 10meg

* enable through the enable buffers' output resistance
venable enable_source 0 {vdd}
renable enable_source ENABLE 1k
venable_b enable_b_source 0 0
renable_b enable_b_source ENABLE_B 1k

* electrode pad and sensor current
xbuffer VDD 0 VWE WE WE D BIAS_WE_P ENABLE ENABLE_B we_buffer
cpad WE 0 10p
isensor WE 0 dc 5u

.control
dc isensor 5u 30u 25u
let error_mv = abs(v(WE) - v(VWE))*1e3
if length(error_mv) = 2
  let we_error_mv = vecmax(error_mv)
  print error_mv
  print we_error_mv
end
.endc
.end
