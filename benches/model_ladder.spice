* model_ladder: tap and string resistance of every gain code, 15 uA

.param code=0
vdd VDD 0 {vdd}
vsum sum_source 0 0.9
rsum sum_source S 50
* the whole current through the string: a resistor across the source would take 0.7 % of it
isignal 0 OUT 15u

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

.control
set numdgt=12
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  op
  let tap_$code = (v(TAP) - v(S)) / 15u
  let string_$code = (v(OUT) - v(S)) / 15u
  print tap_$code string_$code
end
.endc
.end
