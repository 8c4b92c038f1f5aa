.subckt gain_ladder VDD VSS S OUT TAP GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN0_B GAIN1_B GAIN2_B GAIN3_B GAIN4_B

* string of 97 equal units, 104.5 ohm each at typical; tap k sits 65 + k units above S
* so code 12 (77 units) is 8.04 kohm and a step is one unit
xunit0 S string1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56 $ one head and a short body; 0.56 um keeps the tia within 0.38 v at 30 ua at every crossing
xunit1 string1 string2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit2 string2 string3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit3 string3 string4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit4 string4 string5 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit5 string5 string6 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit6 string6 string7 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit7 string7 string8 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit8 string8 string9 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit9 string9 string10 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit10 string10 string11 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit11 string11 string12 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit12 string12 string13 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit13 string13 string14 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit14 string14 string15 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit15 string15 string16 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit16 string16 string17 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit17 string17 string18 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit18 string18 string19 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit19 string19 string20 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit20 string20 string21 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit21 string21 string22 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit22 string22 string23 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit23 string23 string24 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit24 string24 string25 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit25 string25 string26 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit26 string26 string27 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit27 string27 string28 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit28 string28 string29 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit29 string29 string30 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit30 string30 string31 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit31 string31 string32 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit32 string32 string33 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit33 string33 string34 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit34 string34 string35 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit35 string35 string36 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit36 string36 string37 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit37 string37 string38 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit38 string38 string39 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit39 string39 string40 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit40 string40 string41 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit41 string41 string42 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit42 string42 string43 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit43 string43 string44 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit44 string44 string45 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit45 string45 string46 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit46 string46 string47 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit47 string47 string48 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit48 string48 string49 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit49 string49 string50 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit50 string50 string51 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit51 string51 string52 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit52 string52 string53 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit53 string53 string54 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit54 string54 string55 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit55 string55 string56 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit56 string56 string57 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit57 string57 string58 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit58 string58 string59 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit59 string59 string60 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit60 string60 string61 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit61 string61 string62 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit62 string62 string63 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit63 string63 string64 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit64 string64 tap0 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit65 tap0 tap1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit66 tap1 tap2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit67 tap2 tap3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit68 tap3 tap4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit69 tap4 tap5 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit70 tap5 tap6 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit71 tap6 tap7 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit72 tap7 tap8 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit73 tap8 tap9 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit74 tap9 tap10 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit75 tap10 tap11 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit76 tap11 tap12 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit77 tap12 tap13 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit78 tap13 tap14 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit79 tap14 tap15 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit80 tap15 tap16 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit81 tap16 tap17 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit82 tap17 tap18 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit83 tap18 tap19 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit84 tap19 tap20 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit85 tap20 tap21 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit86 tap21 tap22 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit87 tap22 tap23 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit88 tap23 tap24 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit89 tap24 tap25 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit90 tap25 tap26 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit91 tap26 tap27 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit92 tap27 tap28 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit93 tap28 tap29 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit94 tap29 tap30 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit95 tap30 tap31 VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xunit96 tap31 OUT VSS sky130_fd_pr__res_high_po w=5.73 l=0.56

* feedback capacitor, 9.37 pf across the string for tau 100 ns
xcf0 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1 $ 1.17 pf unit
xcf1 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1
xcf2 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1
xcf3 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1
xcf4 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1
xcf5 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1
xcf6 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1
xcf7 S OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24.1

* tap tree, least significant bit first
* nfets sit in an isolated p-well tied to S, because with the body at VSS they barely
* conduct near 0.9 v at slow_cold; the pfets take the upper half of the swing
xnlow0_0 tap0 GAIN0_B level1_0 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low side on while gain bit is 0
xplow0_0 tap0 GAIN0 level1_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tree delay 2 to 10 ns at slow_cold, most near 1 v
xnhigh0_0 tap1 GAIN0 level1_0 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_0 tap1 GAIN0_B level1_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow0_1 tap2 GAIN0_B level1_1 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow0_1 tap2 GAIN0 level1_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh0_1 tap3 GAIN0 level1_1 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_1 tap3 GAIN0_B level1_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow0_2 tap4 GAIN0_B level1_2 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow0_2 tap4 GAIN0 level1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh0_2 tap5 GAIN0 level1_2 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_2 tap5 GAIN0_B level1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow0_3 tap6 GAIN0_B level1_3 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow0_3 tap6 GAIN0 level1_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh0_3 tap7 GAIN0 level1_3 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_3 tap7 GAIN0_B level1_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow0_4 tap8 GAIN0_B level1_4 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow0_4 tap8 GAIN0 level1_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh0_4 tap9 GAIN0 level1_4 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_4 tap9 GAIN0_B level1_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow0_5 tap10 GAIN0_B level1_5 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow0_5 tap10 GAIN0 level1_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh0_5 tap11 GAIN0 level1_5 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_5 tap11 GAIN0_B level1_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow0_6 tap12 GAIN0_B level1_6 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow0_6 tap12 GAIN0 level1_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh0_6 tap13 GAIN0 level1_6 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_6 tap13 GAIN0_B level1_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow0_7 tap14 GAIN0_B level1_7 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow0_7 tap14 GAIN0 level1_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh0_7 tap15 GAIN0 level1_7 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_7 tap15 GAIN0_B level1_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow0_8 tap16 GAIN0_B level1_8 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow0_8 tap16 GAIN0 level1_8 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh0_8 tap17 GAIN0 level1_8 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_8 tap17 GAIN0_B level1_8 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow0_9 tap18 GAIN0_B level1_9 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow0_9 tap18 GAIN0 level1_9 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh0_9 tap19 GAIN0 level1_9 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_9 tap19 GAIN0_B level1_9 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow0_10 tap20 GAIN0_B level1_10 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow0_10 tap20 GAIN0 level1_10 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh0_10 tap21 GAIN0 level1_10 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_10 tap21 GAIN0_B level1_10 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow0_11 tap22 GAIN0_B level1_11 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow0_11 tap22 GAIN0 level1_11 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh0_11 tap23 GAIN0 level1_11 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_11 tap23 GAIN0_B level1_11 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow0_12 tap24 GAIN0_B level1_12 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow0_12 tap24 GAIN0 level1_12 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh0_12 tap25 GAIN0 level1_12 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_12 tap25 GAIN0_B level1_12 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow0_13 tap26 GAIN0_B level1_13 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow0_13 tap26 GAIN0 level1_13 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh0_13 tap27 GAIN0 level1_13 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_13 tap27 GAIN0_B level1_13 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow0_14 tap28 GAIN0_B level1_14 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow0_14 tap28 GAIN0 level1_14 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh0_14 tap29 GAIN0 level1_14 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_14 tap29 GAIN0_B level1_14 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow0_15 tap30 GAIN0_B level1_15 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow0_15 tap30 GAIN0 level1_15 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh0_15 tap31 GAIN0 level1_15 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh0_15 tap31 GAIN0_B level1_15 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow1_0 level1_0 GAIN1_B level2_0 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow1_0 level1_0 GAIN1 level2_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh1_0 level1_1 GAIN1 level2_0 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh1_0 level1_1 GAIN1_B level2_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow1_1 level1_2 GAIN1_B level2_1 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow1_1 level1_2 GAIN1 level2_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh1_1 level1_3 GAIN1 level2_1 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh1_1 level1_3 GAIN1_B level2_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow1_2 level1_4 GAIN1_B level2_2 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow1_2 level1_4 GAIN1 level2_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh1_2 level1_5 GAIN1 level2_2 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh1_2 level1_5 GAIN1_B level2_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow1_3 level1_6 GAIN1_B level2_3 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow1_3 level1_6 GAIN1 level2_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh1_3 level1_7 GAIN1 level2_3 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh1_3 level1_7 GAIN1_B level2_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow1_4 level1_8 GAIN1_B level2_4 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow1_4 level1_8 GAIN1 level2_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh1_4 level1_9 GAIN1 level2_4 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh1_4 level1_9 GAIN1_B level2_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow1_5 level1_10 GAIN1_B level2_5 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow1_5 level1_10 GAIN1 level2_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh1_5 level1_11 GAIN1 level2_5 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh1_5 level1_11 GAIN1_B level2_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow1_6 level1_12 GAIN1_B level2_6 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow1_6 level1_12 GAIN1 level2_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh1_6 level1_13 GAIN1 level2_6 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh1_6 level1_13 GAIN1_B level2_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow1_7 level1_14 GAIN1_B level2_7 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow1_7 level1_14 GAIN1 level2_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh1_7 level1_15 GAIN1 level2_7 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh1_7 level1_15 GAIN1_B level2_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow2_0 level2_0 GAIN2_B level3_0 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow2_0 level2_0 GAIN2 level3_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh2_0 level2_1 GAIN2 level3_0 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh2_0 level2_1 GAIN2_B level3_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow2_1 level2_2 GAIN2_B level3_1 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow2_1 level2_2 GAIN2 level3_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh2_1 level2_3 GAIN2 level3_1 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh2_1 level2_3 GAIN2_B level3_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow2_2 level2_4 GAIN2_B level3_2 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow2_2 level2_4 GAIN2 level3_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh2_2 level2_5 GAIN2 level3_2 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh2_2 level2_5 GAIN2_B level3_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow2_3 level2_6 GAIN2_B level3_3 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow2_3 level2_6 GAIN2 level3_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh2_3 level2_7 GAIN2 level3_3 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh2_3 level2_7 GAIN2_B level3_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow3_0 level3_0 GAIN3_B level4_0 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow3_0 level3_0 GAIN3 level4_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh3_0 level3_1 GAIN3 level4_0 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh3_0 level3_1 GAIN3_B level4_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow3_1 level3_2 GAIN3_B level4_1 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow3_1 level3_2 GAIN3 level4_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh3_1 level3_3 GAIN3 level4_1 S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh3_1 level3_3 GAIN3_B level4_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlow4_0 level4_0 GAIN4_B TAP S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplow4_0 level4_0 GAIN4 TAP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhigh4_0 level4_1 GAIN4 TAP S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphigh4_0 level4_1 GAIN4_B TAP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gain_ladder
