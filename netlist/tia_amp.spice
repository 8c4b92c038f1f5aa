.subckt tia_amp VDD VSS INM INP OUT FB BIAS_TIA_N BIAS_TIA_P ENABLE ENABLE_B

* bias references and high-swing (sooch) cascode biases
xnreference BIAS_TIA_N BIAS_TIA_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua unit, vdsat 0.12 v
xpreference BIAS_TIA_P BIAS_TIA_P VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 ua unit, vdsat 0.11 v
xpcascode_n cascode_n BIAS_TIA_P VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xncascode_n cascode_n cascode_n cascode_n_foot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the cascodes
xncascode_n_foot cascode_n_foot cascode_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the mirror drains near 0.25 v
xncascode_p cascode_p BIAS_TIA_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcascode_p cascode_p cascode_p cascode_p_foot VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of the cascodes
xpcascode_p_foot cascode_p_foot cascode_p VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the sources near vdd - 0.2 v

* folded-cascode op-amp
* the pair is two fingers a side, placed common-centroid
xntail ota_tail BIAS_TIA_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 ua
xninp ota_fold_p INP ota_tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak inversion, tail vds 0.3 v
xninm ota_fold_m INM ota_tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpsource_p ota_fold_p BIAS_TIA_P VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 20 ua
xpsource_m ota_fold_m BIAS_TIA_P VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcascode_fold_p ota_mirror cascode_p ota_fold_p VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 ua
xpcascode_fold_m ota_out cascode_p ota_fold_m VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xncascode_mirror_p ota_mirror cascode_n ota_foot_p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua
xncascode_mirror_m ota_out cascode_n ota_foot_m VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmirror_p ota_foot_p ota_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmirror_m ota_foot_m ota_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two units, because the kit's mim generator stops at 30 um a side
xcota0 ota_out VSS sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 $ sets the tia loop crossing
xcota1 ota_out VSS sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* unity-gain buffer, folded-cascode first stage because a pfet diode load
* would sit near 0.6 v at slow_cold, below the pair's sources at 1.3 v input
xnbuffer_tail buffer_tail BIAS_TIA_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua
xnbuffer_fb buffer_fold_fb FB buffer_tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbuffer_in buffer_fold_in ota_out buffer_tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpbuffer_source_fb buffer_fold_fb BIAS_TIA_P VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 ua
xpbuffer_source_in buffer_fold_in BIAS_TIA_P VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpbuffer_cascode_fb buffer_mirror cascode_p buffer_fold_fb VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 5 ua, half the op-amp cascode
xpbuffer_cascode_in buffer_gate cascode_p buffer_fold_in VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnbuffer_cascode_fb buffer_mirror cascode_n buffer_foot_fb VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbuffer_cascode_in buffer_gate cascode_n buffer_foot_in VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbuffer_mirror_fb buffer_foot_fb buffer_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbuffer_mirror_in buffer_foot_in buffer_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, sources up to 30 ua into the string
xpoutput OUT buffer_gate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um for vsd 0.36 v at slow_cold, drawn as four fingers
xnsink OUT BIAS_TIA_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 ua
xcmiller buffer_gate buffer_miller sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrzero buffer_miller OUT VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ nulling resistor, 10.9 kohm: with the tia loop closed 62 deg at fast_hot, 54 at 8.1 kohm; at 13.7 kohm slow_cold falls to 52

* power-down clamps
xnoff_reference BIAS_TIA_N ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
xnoff_cascode cascode_n ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoff_ota_mirror ota_mirror ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoff_buffer_mirror buffer_mirror ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoff_reference BIAS_TIA_P ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoff_cascode cascode_p ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoff_output buffer_gate ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends tia_amp
