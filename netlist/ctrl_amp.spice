.subckt ctrl_amp VDD VSS VWE RE CE BIAS_CTRL_P ENABLE ENABLE_B

* reference divider, 5/13 of VWE from identical units of 187 kohm
xdivider1 VWE divider1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider2 divider1 divider2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider3 divider2 divider3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider4 divider3 divider4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider5 divider4 divider5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider6 divider5 divider6 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider7 divider6 divider7 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider8 divider7 vre VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider9 vre divider9 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider10 divider9 divider10 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider11 divider10 divider11 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider12 divider11 divider12 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider13 divider12 foot VSS sky130_fd_pr__res_high_po w=0.35 l=200
* foot switch: VWE feeds no current in power-down; about 0.6 kohm on, 0.1 mV on VRE
xfoot foot ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 0.58 Mohm at the tap into 39 pF, a corner near 7 kHz
* its noise moves the cell through rs/2; above the corner it falls with the capacitance
* in power-down VRE floats up to VWE; 20 of the 31 units go to the foot, a little above the
* divider's 8/13, so as the foot switch closes VRE steps just past its level at once instead of
* falling with the filter's 22 us, which left the relaxed cell charging at the hold's end
xfilter_foot vre foot sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=20 mf=20
xfilter_ground vre VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=11 mf=11

* bias line diode and tail, 20 uA
xbias_diode BIAS_CTRL_P BIAS_CTRL_P VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail tail BIAS_CTRL_P VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 ; twice the line, for the pair's gm against the load noise

* input pair at 0.25 V
* the first cut's w/l at four times the area, for flicker; the tail keeps 0.19 V at ss, -10 C, above its 0.13 V vdsat
xinput_re mirror RE tail VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinput_ref first vre tail VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* nmos load
* long and narrow: its noise reaches the input as gm_load/gm_pair, so a low gm and a large area
* lead the electrode noise otherwise; its vgs above the sink's leaves RE 0.8 to 1.8 mV below VRE
xload_diode mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload first mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
* 20 uA pull-up; the sink carries it and the cell current
xpull_up CE BIAS_CTRL_P VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
* sinks the wake-up inrush of a relaxed 40 nF cell, 0.48 mA at 0.12 V with rs = 500 ohm
xsink CE first VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* miller compensation, 7.2 pF
* the cell loads CE with about rs, so the sink gain falls below 1 and the first stage sets the crossover
* 10 kohm in series, above 1/gm of the sink, moves the zero into the left half plane
xmiller_r first miller VSS sky130_fd_pr__res_high_po w=0.35 l=10
xmiller_c miller CE sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* power-down clamps, CE floats
xoff_bias BIAS_CTRL_P ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_first first ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
cwire_tail tail VSS 5f
cwire_mirror mirror VSS 3f
cwire_first first VSS 10f
cwire_miller miller VSS 3f
cwire_vre vre VSS 10f
cwire_divider1 divider1 VSS 2f
cwire_divider2 divider2 VSS 2f
cwire_divider3 divider3 VSS 2f
cwire_divider4 divider4 VSS 2f
cwire_divider5 divider5 VSS 2f
cwire_divider6 divider6 VSS 2f
cwire_divider7 divider7 VSS 2f
cwire_divider9 divider9 VSS 2f
cwire_divider10 divider10 VSS 2f
cwire_divider11 divider11 VSS 2f
cwire_divider12 divider12 VSS 2f
.ends ctrl_amp
