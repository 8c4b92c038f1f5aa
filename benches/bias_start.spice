* bias_start: settling of every bias line and VDDL after EN rises from power-down

vdd VDD 0 {vdd}
iibias VDD IBIAS 10u
ribias VDD IBIAS 10meg
ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})
ren en_source EN 1k

xbias VDD 0 IBIAS EN VDDL ENABLE ENABLE_B
+ we_line ctrl_line tia_n_line tia_p_line mult_n_line mult_p_line int_line dac_line bias

* each line through an ammeter into a copy of the diode that it feeds
vwe we_line we_load 0
xwe_load we_load we_load VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
vctrl ctrl_line ctrl_load 0
xctrl_load ctrl_load ctrl_load VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vtia_p tia_p_line tia_p_load 0
xtia_p_load tia_p_load tia_p_load VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
vmult_p mult_p_line mult_p_load 0
xmult_p_load mult_p_load mult_p_load VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
vint int_line int_load 0
xint_load int_load int_load VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
vtia_n tia_n_load tia_n_line 0
xtia_n_load tia_n_load tia_n_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmult_n mult_n_load mult_n_line 0
xmult_n_load mult_n_load mult_n_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
vdac dac_load dac_line 0
xdac_load dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25

* line routes, the clamp gates on the enable nets and clock_gen on VDDL, as at the top
cwe we_line 0 30f
cctrl ctrl_line 0 30f
ctia_p tia_p_line 0 30f
cmult_p mult_p_line 0 30f
cint int_line 0 30f
ctia_n tia_n_line 0 30f
cmult_n mult_n_line 0 30f
cdac dac_line 0 30f
cenable ENABLE 0 120f
cenable_b ENABLE_B 0 120f
cvddl VDDL 0 50f
rvddl VDDL 0 1meg

* gear, since trapezoidal integration rings from step to step on the diode lines
.options method=gear

.control
tran 10n 50u
let t_en = -1
meas tran t_en when v(EN)={vdd/2} rise=1
let settle = 0
let failed = 0
foreach line i(vwe) i(vctrl) i(vtia_p) i(vmult_p) i(vint) i(vtia_n) i(vmult_n) i(vdac) v(VDDL)
  let final = 0
  meas tran final avg $line from=45u to=50u
  if final = 0
    let failed = 1
  end
  let outside = abs($line - final) gt 0.01*abs(final)
  let last_outside = vecmax(time*outside)
  if last_outside > settle
    let settle = last_outside
  end
end
if failed = 0 and t_en > 0
  let settle_us = (settle - t_en)*1e6
  print settle_us
end
.endc
.end
