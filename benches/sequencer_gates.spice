* sequencer_gates: the gate-level sequencer on an ideal VDDL, REF and reset
* prints the REF rising edge, counted from the release of reset, at which HOLD falls and READY rises

.param release=23u period=10u
.param first={1u + period*ceil((release - 1u)/period)}
vvddl VDDL 0 {vdd}
vss VSS 0 0
vref REF 0 pulse(0 {vdd} 1u 2n 2n {period/2-2n} {period})
vreset RESET_B 0 pwl(0 0 {release} 0 {release+2n} {vdd})
xsequencer VDDL VSS REF RESET_B HOLD READY sequencer
chold HOLD 0 20f
cready READY 0 20f
* the flip-flops race at reltol 2e-3: both synchroniser stages switched within one 0.9 ns step
.options klu trtol=1

.tran 20n 820u
.meas tran hold_start find v(HOLD) at=10u
.meas tran ready_start find v(READY) at=10u
.meas tran hold_low when v(HOLD)='vdd/2' fall=1
.meas tran ready_high when v(READY)='vdd/2' rise=1
* the first edge after the release is number 1
.meas tran hold_edge param='1 + floor((hold_low - first)/period + 0.01)'
.meas tran ready_edge param='1 + floor((ready_high - first)/period + 0.01)'
.end
