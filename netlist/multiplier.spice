.subckt multiplier VDD VSS VMID TAP P M MB BIAS_MULT_N BIAS_MULT_P ENABLE ENABLE_B

* kit copies made with m share one mismatch draw, so mult=m scales that draw to the whole array.
* the quad and chopper 1 switch on the same edges, so load_tap carries the tap side in both phases.
* chopper 2 and the mirror swap undo this after the loads, so the loads' and mirror's offset lands at 100 khz.

* tail reference, 1 uA a unit
xbias_n BIAS_MULT_N BIAS_MULT_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10 ; ten units take the 10 uA line
xtail_vmid source_vmid BIAS_MULT_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9 mult=9 ; 9 uA, wide for a low vdsat
xtail_tap source_tap BIAS_MULT_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9 mult=9

* linear pair
xlead source_vmid source_tap sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; its zero under the degeneration cancels most of the loads' lag
xpair_vmid drain_vmid VMID source_vmid source_vmid sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2 ; own p-well on deep n-well, body at source so reff = rdeg + 2/gm
xpair_tap drain_tap TAP source_tap source_tap sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2
xrdeg1 source_vmid rdeg_a VSS sky130_fd_pr__res_high_po w=0.35 l=30.2 ; three equal units, reff near 102k at p gives 40 mv/ua at code 12, the copies at the loads' vsd
xrdeg2 rdeg_a rdeg_b VSS sky130_fd_pr__res_high_po w=0.35 l=30.2
xrdeg3 rdeg_b source_tap VSS sky130_fd_pr__res_high_po w=0.35 l=30.2

* switching quad, phase a sends the tap side to quad_a
xquad1 quad_a M drain_tap drain_tap sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; lvt on a p-well at its source, a few mv as a switch at slow_cold
xquad2 quad_b M drain_vmid drain_vmid sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xquad3 quad_b MB drain_tap drain_tap sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xquad4 quad_a MB drain_vmid drain_vmid sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* chopper 1, quad outputs to the loads
xchop_a_tap quad_a M load_tap load_tap sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt on a p-well at the load, under 15 mv at slow_cold
xchop_a_vmid quad_b M load_vmid load_vmid sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchop_b_tap quad_b MB load_tap load_tap sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchop_b_vmid quad_a MB load_vmid load_vmid sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchop_a_tap_p quad_a MB load_tap VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the load sits high at fast_hot, where the nfet alone drops 0.15 v
xchop_a_vmid_p quad_b MB load_vmid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchop_b_tap_p quad_b M load_tap VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchop_b_vmid_p quad_a M load_vmid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads and copies
xrload_tap VDD load_tap_top VSS sky130_fd_pr__res_high_po w=2.85 l=25 ; 25 mv, for matching within the pair's headroom at slow_cold
xload_tap load_tap_mid load_tap load_tap_top VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 mult=16 ; shortest pfet for the lowest vsg, 128 um keeps tau_l near 4 ns
xrcopy_tap VDD copy_tap_top VSS sky130_fd_pr__res_high_po w=2.85 l=25
xcopy_tap copy_tap_mid load_tap copy_tap_top VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 mult=16 ; same as its load
xrload_vmid VDD load_vmid_top VSS sky130_fd_pr__res_high_po w=2.85 l=25
xload_vmid load_vmid_mid load_vmid load_vmid_top VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 mult=16
xrcopy_vmid VDD copy_vmid_top VSS sky130_fd_pr__res_high_po w=2.85 l=25
xcopy_vmid copy_vmid_mid load_vmid copy_vmid_top VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 mult=16
xload_cascode_tap load_tap cascode_p load_tap_mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=9 mult=9 ; gives the load the copy's vsd, or the short copies lose a third
xload_cascode_vmid load_vmid cascode_p load_vmid_mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=9 mult=9
xcopy_cascode_tap copy_tap cascode_p copy_tap_mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=9 mult=9 ; as the load's, so the copy's vsd no longer follows the feet
xcopy_cascode_vmid copy_vmid cascode_p copy_vmid_mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=9 mult=9

* chopper 2, between the copies' cascodes and the long cascodes, where both sides sit at one voltage
xswap_a_tap copy_tap MB sink_foot VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; on in phase a, small for little charge
xswap_a_vmid copy_vmid MB source_foot VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswap_b_tap copy_tap M source_foot VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswap_b_vmid copy_vmid M sink_foot VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_sink mirror_in cascode_p sink_foot VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=18 mult=18 ; lvt puts the feet 0.45 v under the copies' cascodes, whose gain takes their mismatch off the copies
xcascode_source P cascode_p source_foot VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=18 mult=18

* mirror to p, its two halves swap roles on the same edges
* mirror_in must sit near p, 0.46 to 0.56 v over the corners, because the offset at p is about
* 40 na/v times their difference.
xmirror_cascode_in mirror_in cascode_n mirror_in_foot VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=9 mult=9 ; long and wide, their mismatch moves a foot and a half's vds with it
xmirror_cascode_out P cascode_n mirror_out_foot VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=9 mult=9
xmirror_swap_a_first mirror_first M mirror_in_foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; phase a, the first half is the diode, small at 0.3 v
xmirror_swap_a_second mirror_second M mirror_out_foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_swap_b_first mirror_first MB mirror_out_foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_swap_b_second mirror_second MB mirror_in_foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_first_half mirror_first mirror_in mirror_first_bottom VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 ; lvt and wide put mirror_in near p, long for matching
xrmirror_first mirror_first_bottom VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10 ; 20 mv
xmirror_second_half mirror_second mirror_in mirror_second_bottom VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xrmirror_second mirror_second_bottom VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10

* cascode biases, 1 uA each, a replica cascode over a resistor drop
xbias_p BIAS_MULT_P BIAS_MULT_P VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10 ; ten units take the 10 uA line
xbias_cascode_n_feed cascode_n BIAS_MULT_P VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_cascode_n cascode_n cascode_n vcn_bottom VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one ninth of a cascode
xrvcn1 vcn_bottom vcn_1 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9 ; 0.31 v, sets the mirror vds
xrvcn2 vcn_1 vcn_2 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcn3 vcn_2 vcn_3 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcn4 vcn_3 vcn_4 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcn5 vcn_4 vcn_5 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcn6 vcn_5 vcn_6 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcn7 vcn_6 vcn_7 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcn8 vcn_7 vcn_8 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcn9 vcn_8 vcn_9 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcn10 vcn_9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xbias_cascode_p_feed cascode_p BIAS_MULT_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_cascode_p cascode_p cascode_p vcp_top VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one ninth of a load cascode
xrvcp1 VDD vcp_1 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9 ; 0.31 v, sets the load and copy vsd
xrvcp2 vcp_1 vcp_2 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcp3 vcp_2 vcp_3 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcp4 vcp_3 vcp_4 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcp5 vcp_4 vcp_5 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcp6 vcp_5 vcp_6 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcp7 vcp_6 vcp_7 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcp8 vcp_7 vcp_8 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcp9 vcp_8 vcp_9 VSS sky130_fd_pr__res_high_po w=0.35 l=30.9
xrvcp10 vcp_9 vcp_top VSS sky130_fd_pr__res_high_po w=0.35 l=30.9

* power-down clamps
xoff_bias_n BIAS_MULT_N ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_cascode_n cascode_n ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_mirror mirror_in ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_bias_p BIAS_MULT_P ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_cascode_p cascode_p ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_load_tap load_tap ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_load_vmid load_vmid ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends multiplier
