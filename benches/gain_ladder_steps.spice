* gain_ladder_steps: ratio steps of V(TAP) - V(S) between adjacent codes at 30 uA

.param code=0
vdd VDD 0 {vdd}

* summing node held at mid-rail, the signal current returned through the string
vsum sum_source 0 0.9
rsum sum_source S 50
isignal 0 OUT 30u
rsignal OUT 0 10meg

* code bits and their complements
vgain0 gain0_source 0 {vdd*(floor(code/1) - 2*floor(code/2))}
rgain0 gain0_source GAIN0 1k
vgain0_b gain0_b_source 0 {vdd*(1 - (floor(code/1) - 2*floor(code/2)))}
rgain0_b gain0_b_source GAIN0_B 1k
vgain1 gain1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rgain1 gain1_source GAIN1 1k
vgain1_b gain1_b_source 0 {vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
rgain1_b gain1_b_source GAIN1_B 1k
vgain2 gain2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rgain2 gain2_source GAIN2 1k
vgain2_b gain2_b_source 0 {vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
rgain2_b gain2_b_source GAIN2_B 1k
vgain3 gain3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rgain3 gain3_source GAIN3 1k
vgain3_b gain3_b_source 0 {vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
rgain3_b gain3_b_source GAIN3_B 1k
vgain4 gain4_source 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rgain4 gain4_source GAIN4 1k
vgain4_b gain4_b_source 0 {vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
rgain4_b gain4_b_source GAIN4_B 1k

xladder VDD 0 S OUT TAP GAIN0 GAIN1 GAIN2 GAIN3 GAIN4
+ GAIN0_B GAIN1_B GAIN2_B GAIN3_B GAIN4_B gain_ladder

* multiplier's linear-pair gate on TAP
xnmultiplier VDD TAP multiplier_source 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
imultiplier multiplier_source 0 9u
rmultiplier multiplier_source 0 10meg

.control
set step_max = 0
set previous = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  op
  let present = v(TAP) - v(S)
  if $previous ne 0
    let step = abs(100 * (present / $previous - 1))
    if step > $step_max
      set step_max = "$&step"
    end
  end
  set previous = "$&present"
end
let step_max_pct = $step_max
print step_max_pct
.endc
.end
