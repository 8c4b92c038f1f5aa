.subckt integrator VDD VSS VMID P VOUT FB PARK PARK_B BIAS_INT_P ENABLE ENABLE_B

* kit copies made with m share one mismatch draw, so mult=m scales that draw to the whole array.

* bias, 1 uA a unit
xbias BIAS_INT_P BIAS_INT_P VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10 ; ten units take the 10 uA line
xtail tail BIAS_INT_P VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10 ; 10 uA

* input pair on its own n-well, body at the tail for headroom at 0.5 v
xinput_minus first_mirror P tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6 mult=6 ; weak inversion, large for offset
xinput_plus first vp tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6 mult=6
xload_mirror first_mirror first_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; long, for gain and offset
xload first first_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output stage, 25 uA
xoutput VOUT first VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=5 mult=5 ; five load units, no systematic offset
xoutput_source VOUT BIAS_INT_P VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25 mult=25 ; wide, 0.2 v vsd at 1.42 v out
xrc first miller VSS sky130_fd_pr__res_high_po w=1.41 l=20 ; zero near the output pole
* mim in units of at most 30 um, the kit generator's limit; the model draws mismatch by mf
xcc miller VOUT sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4 m=5 mf=5 ; 8.16 pF, as two 45 um plates were

* intercept reference, vp = 5/9 vmid
xrvp_top1 VMID rvp_top_1 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1 ; nine equal units
xrvp_top2 rvp_top_1 rvp_top_2 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xrvp_top3 rvp_top_2 rvp_top_3 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xrvp_top4 rvp_top_3 vp VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xrvp_bottom1 vp rvp_bottom_1 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xrvp_bottom2 rvp_bottom_1 rvp_bottom_2 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xrvp_bottom3 rvp_bottom_2 rvp_bottom_3 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xrvp_bottom4 rvp_bottom_3 rvp_bottom_4 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xrvp_bottom5 rvp_bottom_4 rvp_foot VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
* a switch's on resistance moves the intercept: 200 ohm at the foot and in ra gave 0.7 mV, 18 nA
* at the input, so each is ten units, about 20 ohm
xrvp_switch rvp_foot ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 mult=10 ; opens in power-down
xcvp vp VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 m=6 mf=6 ; filter, 10 pF

* feedback, r3 = ra = 16 units
* 525 kohm, 5.4% above the first cut's, as the ladder's units are 5.1% below theirs: the gain
* stays and the tia swings 5% less
xr3_1 FB r3_1 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1 ; 525k
xr3_2 r3_1 r3_2 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xr3_3 r3_2 r3_3 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xr3_4 r3_3 r3_4 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xr3_5 r3_4 r3_5 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xr3_6 r3_5 r3_6 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xr3_7 r3_6 r3_7 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xr3_8 r3_7 r3_8 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xr3_9 r3_8 r3_9 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xr3_10 r3_9 r3_10 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xr3_11 r3_10 r3_11 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xr3_12 r3_11 r3_12 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xr3_13 r3_12 r3_13 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xr3_14 r3_13 r3_14 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xr3_15 r3_14 r3_15 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xr3_16 r3_15 P VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_1 VMID ra_1 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1 ; same units as r3, so v(0) = vmid/9
xra_2 ra_1 ra_2 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_3 ra_2 ra_3 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_4 ra_3 ra_4 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_5 ra_4 ra_5 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_6 ra_5 ra_6 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_7 ra_6 ra_7 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_8 ra_7 ra_8 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_9 ra_8 ra_9 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_10 ra_9 ra_10 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_11 ra_10 ra_11 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_12 ra_11 ra_12 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_13 ra_12 ra_13 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_14 ra_13 ra_14 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_15 ra_14 ra_15 VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_16 ra_15 ra_switch VSS sky130_fd_pr__res_high_po w=0.35 l=32.1
xra_switch ra_switch ENABLE P VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 mult=10 ; opens in power-down, at p for overdrive
xrz FB zero VSS sky130_fd_pr__res_high_po w=5.73 l=13.35 ; 830 ohm, rz c2 = 100 ns against the tia pole
xc2 P zero sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 m=72 mf=72 ; 120.7 pF, bottom plate on the low-impedance side

* hold, shorts c2 and rz while park is high
* park comes from vddl, whose collapse would close the pfet, so the gates are driven from vdd and held open by enable
xhold_n FB hold_close P VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_p FB hold_close_b P VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclose_nand_p1 hold_close_b PARK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nand of park and enable
xclose_nand_p2 hold_close_b ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclose_nand_n1 hold_close_b PARK close_nand VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclose_nand_n2 close_nand ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclose_nor_p1 close_nor PARK_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nor of park_b and enable_b
xclose_nor_p2 hold_close ENABLE_B close_nor VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclose_nor_n1 hold_close PARK_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclose_nor_n2 hold_close ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
xoff_bias BIAS_INT_P ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_first first ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_output VOUT ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; vout low in power-down

.ends integrator
