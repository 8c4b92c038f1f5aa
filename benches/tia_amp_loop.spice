TIA loop on the drawn op-amp, broken at its inverting input

.include $ROOT/netlist/commutator.spice
.param isig=30u

* supplies and bench pins
vdd VDD 0 {vdd}
vmid vmid_source 0 0.9
rmid vmid_source VMID 50
ven enable_source 0 {vdd}
ren enable_source ENABLE 1k
venb enable_b_source 0 0
renb enable_b_source ENABLE_B 1k

* bias lines, BIAS_TIA_N sourced into the block and BIAS_TIA_P sunk out of it
ibias_n VDD BIAS_TIA_N 10u
rbias_n VDD BIAS_TIA_N 10meg
ibias_p BIAS_TIA_P 0 10u
rbias_p BIAS_TIA_P 0 10meg

* sensor current through the commutator held in phase a, which loads S with its gates
vhigh high 0 {vdd}
vlow low 0 0
isensor D 0 {isig}
xcommutator VDD 0 D S VMID high low low high low high commutator

* loop under test, probe between S (force) and the inverting input (sense)
vloop sense S dc 0 ac 1
iloop 0 S dc 0 ac 0
xtia VDD 0 sense VMID OUT OUT BIAS_TIA_N BIAS_TIA_P ENABLE ENABLE_B tia_amp

* feedback string at the centre code, 8.46 kohm from S to the tap and 2.2 kohm on to OUT,
* in segments of the ladder's unit width so its substrate capacitance is spread along it
xstring0 S string1 0 sky130_fd_pr__res_high_po w=5.73 l=36.1
xstring1 string1 string2 0 sky130_fd_pr__res_high_po w=5.73 l=36.1
xstring2 string2 string3 0 sky130_fd_pr__res_high_po w=5.73 l=36.1
xstring3 string3 TAP 0 sky130_fd_pr__res_high_po w=5.73 l=36.1
xstring4 TAP OUT 0 sky130_fd_pr__res_high_po w=5.73 l=38.1

* feedback capacitor as in the ladder, 9.37 pF
xcf0 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1
xcf1 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1
xcf2 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1
xcf3 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1
xcf4 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1
xcf5 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1
xcf6 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1
xcf7 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1

* next stage, the multiplier's linear-pair gate on TAP with its 9 uA tail
xmultiplier VDD TAP multiplier_source 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
imultiplier multiplier_source 0 9u
rmultiplier multiplier_source 0 10meg

.control
op
print v(S) v(OUT) v(TAP) v(D) v(BIAS_TIA_N) v(BIAS_TIA_P)
print v(OUT) - v(S)
ac dec 40 10 1g
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 40 10 1g
let vx1 = ac1.v(S)
let vy1 = ac1.v(sense)
let iv2 = ac2.vloop#branch
wrdata loop_30u.txt vx1 vy1 iv2

alterparam isig=5u
reset
op
print v(S) v(OUT) v(TAP) v(D)
ac dec 40 10 1g
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 40 10 1g
let vx3 = ac3.v(S)
let vy3 = ac3.v(sense)
let iv4 = ac4.vloop#branch
wrdata loop_5u.txt vx3 vy3 iv4
.endc
.end
