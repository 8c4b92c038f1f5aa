* integrator_loop: op-amp loop closed by R3, Ra, C2 and Rz, broken between VOUT and FB

vdd VDD 0 {vdd}
vmid vmid_source 0 0.9
rmid vmid_source VMID 50
ven enable_source 0 {vdd}
ren enable_source ENABLE 1k
venb enable_b_source 0 0
renb enable_b_source ENABLE_B 1k

* bias line sunk as from the bias block
iint BIAS_INT_P 0 10u
rint BIAS_INT_P VDD 10meg

* multiplier and offset dac outputs as P sees them at fast_hot, 0.16 pF and 45 Mohm
cneighbours P 0 0.16p
rneighbours P 0 45meg

* signal current drawn from p sets the output level
isignal P 0 0.4u

* park level from park_select, 0 or 1, driven from vdd as the sequencer drives it
vpark_select park_select 0 0
bpark PARK 0 v = v(VDD)*v(park_select)
bpark_b PARK_B 0 v = v(VDD)*(1-v(park_select))
xintegrator VDD 0 VMID P VOUT FB PARK PARK_B BIAS_INT_P ENABLE ENABLE_B integrator
cload VOUT 0 10p
rload VOUT 0 1meg

vloop FB VOUT dc 0 ac 1
iloop 0 VOUT dc 0 ac 0

.control
* output near 0.3 v
op
print v(VOUT)
ac dec 40 10 1g
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 40 10 1g
let vx1 = ac1.v(VOUT)
let vy1 = ac1.v(FB)
let iv2 = ac2.vloop#branch
wrdata loop_low.txt vx1 vy1 iv2

* output near 1.3 v
alter isignal dc=2.4u
alter @vloop[acmag]=1
alter @iloop[acmag]=0
op
print v(VOUT)
ac dec 40 10 1g
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 40 10 1g
let vx3 = ac3.v(VOUT)
let vy3 = ac3.v(FB)
let iv4 = ac4.vloop#branch
wrdata loop_high.txt vx3 vy3 iv4

* parked, c2 shorted
alter isignal dc=0
alter vpark_select dc=1
alter @vloop[acmag]=1
alter @iloop[acmag]=0
op
print v(VOUT)
ac dec 40 10 1g
alter @vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 40 10 1g
let vx5 = ac5.v(VOUT)
let vy5 = ac5.v(FB)
let iv6 = ac6.vloop#branch
wrdata loop_park.txt vx5 vy5 iv6
.endc
.end
