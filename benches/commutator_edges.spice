* commutator_edges: excursion of D from VMID at 30 uA, clock_gen phases, two reference periods
.include $ROOT/netlist/clock_gen.spice

vdd VDD 0 {vdd}
vvddl VDDL 0 {vdd}
vvmid vmid_source 0 0.9
rvmid vmid_source VMID 50
vsum sum_source 0 0.9
rsum sum_source S 50

* reference and a settled hold (PARK low)
vref ref_source 0 pulse(0 {vdd} 2.5u 1n 1n 4.999u 10u)
rref ref_source REF 1k
xclock VDDL 0 REF 0 0 0 0 0 0 0 0 0 0 0
+ PHI_S PHI_SB PHI_M PHI_MB M MB PARK PARK_B
+ GAIN0_B GAIN1_B GAIN2_B GAIN3_B GAIN4_B OFFS0_B OFFS1_B OFFS2_B OFFS3_B OFFS4_B clock_gen

xcommutator VDD 0 D S VMID PHI_S PHI_SB PHI_M PHI_MB PARK PARK_B commutator

* working-electrode cascode as in we_buffer, its gate held by the OTA's pole capacitor
xcascode D gate WE 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58
vgate gate_source 0 1.2
rgate gate_source gate 1k
cgate gate 0 0.8p
cdl WE 0 40n
isensor WE 0 30u
rsensor WE 0 10meg

.control
tran 0.5n 31u 0 1n
let excursion = v(D) - v(VMID)
let excursion_high = 1e9
let excursion_low = 1e9
meas tran excursion_high max excursion from=11u to=31u
meas tran excursion_low min excursion from=11u to=31u
if excursion_high < 1e8 & excursion_low < 1e8
  let d_excursion_mv = 1000 * max(abs(excursion_high), abs(excursion_low))
  print d_excursion_mv
end
.endc
.end
