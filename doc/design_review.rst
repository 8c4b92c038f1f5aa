Design review
=============

The plan was reviewed before design work by reading the specification and the plan, with hand
calculation and no simulation. A second review of the plan added cases 14 to 17. A review of the
drawn core and the logic plan added cases 18 to 22, the review of the first landing added cases 23
to 27, and a review of the signed-off channel, with ammeters on every block, added cases 28 to 30.
A reading of the plan for a chopped back end against worst cases added cases 31 to 34, the
review of the plan to draw the whole macro and a reading of the remaining netlists cases 35 to 44,
a run of the TIA's buffer in the channel case 45, and a reading of the pins' documentation case 46.
Each row gives the failing case as found, its severity, the fix, and the test or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Split tails with Rdeg between the sources give I1 - I2 = 2 v/Reff, so the first plan's
       Reff of 56 kohm doubled the gain and clipped VOUT above 18 uA.
     - chip fails
     - Gm = 2/Reff with Reff = 102 kohm and tails of 2 x 9 uA.
     - function_typical, transfer
   * - 2
     - The integrator inverts the current into P; passing the phase-A current into P put VOUT
       at the low rail.
     - chip fails
     - The multiplier draws Gm (TAP - VMID) out of P in phase A; current into P from the DAC
       lowers VOUT.
     - function rows (a negative gain fails their minimum)
   * - 3
     - The TIA lag loses tau_f at both edges of phase A, so eta = 1 - 4 tau_f/T = 0.96 and the
       centre code was 3.6% low.
     - misses centring
     - Centre code 12 sized with eta = 0.96.
     - function_typical
   * - 4
     - At ff with low sheet resistance the gain falls faster than R, and code 31 of the first
       ladder gave 38.1 mV/uA.
     - gain fails at fast_hot
     - Ladder spans 0.84 to 1.24 of the nominal tap in 1.3% steps; the trim notes a code at 0
       or 31.
     - gain, gain_mismatch; trim test of a code at the end of the ladder
   * - 5
     - The trim nulled the intercept of the 5 and 30 uA chord while the offset row used the
       least-squares line, 21 to 25 nA apart per 0.1% of span of bow.
     - offset missed
     - Gain and offset are end-point figures; only linearity uses the least-squares line.
     - offset, offset_mismatch; trim.transfer
   * - 6
     - Half a DAC step and drift already filled the 150 nA offset limit.
     - offset missed at a corner
     - 0.1 uA input-referred step, cascoded P-side mirrors, untrimmed offset held to 1.4 uA.
     - offset, offset_mismatch (see row 16)
   * - 7
     - READY after 100 cycles rises at 1.00 to 1.02 ms.
     - wake-up missed at the pin
     - READY after 75 cycles.
     - wakeup (ready_us beside wake_us at every corner and rs), logic_bench (READY's cycle)
   * - 8
     - The inrush of a relaxed 40 nF cell drives the TIA for up to 250 us at slow_cold, longer
       than the first hold.
     - thin wake-up margin
     - A 30-cycle hold parks D on VMID through the commutator's bypass and shorts C2.
     - wakeup (tia_swing_after_hold_v and hold_us at every corner and rs), logic_bench (HOLD's
       length), fault logic_hold_short
   * - 9
     - Flip-flop and gate leakage at ff, 70 C fills the 100 nA power-down budget.
     - powerdown at risk
     - clock_gen and the sequencer sit on VDDL behind a long-L header that EN switches off.
     - powerdown_current
   * - 10
     - With default codes at slow_cold VOUT at 30 uA reaches 1.47 V and a clipped point still
       passed a span row.
     - hidden clipping
     - Integrator swing to 1.42 V at slow_cold; the function rows take the gain from 5 and
       20 uA.
     - function_corners
   * - 11
     - Electrode noise reaches WE through rs/2 and is folded from the odd harmonics of 100 kHz.
     - stretch row only
     - The estimate folds the harmonics.
     - noise
   * - 12
     - A 95 ohm ladder unit cannot be one device, and wide poly for R3 and Ra is too large.
     - area
     - Ratio pairs from one unit device; R3 and Ra narrow; ladder units as copies of one unit.
     - gain_ladder, integrator netlists
   * - 13
     - The transfer bench at 8 min a run approaches the 30-minute CI aim.
     - CI time
     - Each current starts near its predicted output and holds 5 tau of the corner.
     - CI time in the README
   * - 14
     - The sequencer's reset ends with EN, before VDDL has risen, so its flip-flops can start
       past the hold and raise READY at once.
     - chip fails
     - Reset held from VDD while EN is low and until VDDL is valid; simulate EN rising from a
       discharged and a partly discharged VDDL with the transistor-level sequencer.
     - wakeup, which raises EN from a discharged VDDL and again after 10 us low with
       wake_reset and the gate-level sequencer; powerdown; logic_reset
   * - 15
     - A loop bench at 30 uA alone misses the cascode's low margin at 5 uA, where its gm is a
       fifth.
     - stability missed
     - Each cell-loaded loop bench solves at 5 and at 30 uA and prints the lower margin.
     - loop_control, loop_cascode, loop_tia
   * - 16
     - Mismatch samples trimmed and measured at the same point never show the mirrors' offset
       drift with temperature.
     - offset missed
     - Each mismatch sample is trimmed at 1.8 V and 27 C and also measured at 1.62 V, -10 C
       and 1.98 V, 70 C with the codes held; the worst offset is the figure.
     - offset_mismatch, gain_mismatch
   * - 17
     - A wake-up bench with default codes clips at slow_cold and takes the clipped level as
       final.
     - wake-up passes wrongly
     - The wakeup bench trims first and fails when the final VOUT is not within 50 mV of 1.3 V.
     - wakeup
   * - 18
     - The extraction carries capacitance only, so a DC block row reprints its schematic figure:
       a 35-square metal1 jog in one ladder junction (4.4 ohm) takes the code-0 step from 1.54%
       past 1.6% on silicon while CI stays green.
     - row fails on silicon
     - bias is judged by its start-up after EN and tia_amp by its loop margin, both moved by
       extracted capacitance. The ladder's junctions are drawn alike and the string turns
       through whole units; the bias straps are wide.
     - start_up (signoff/bias.toml), loop_margin (signoff/tia_amp.toml), step
       (signoff/gain_ladder.toml); layout/gain_ladder.tcl and layout/bias.tcl
   * - 19
     - Eleven transfer runs of 10 CPU-minutes or more, the drawn blocks, the crossings and the
       faults take CI past 150 CPU-minutes, and the typical transfer run timed out at 20
       minutes with eight runs side by side.
     - CI time
     - Transients on KLU with reltol 2e-3; each capture held only as long as its start error
       needs and checked for settling from two period means 40 us apart, with one rerun from the
       extrapolated final value; mismatch samples skip the six-current sweep.
     - CI time and each bench's CPU time in the README; the settling line printed for every
       capture of transfer and wakeup; tests/test_signal.py
   * - 20
     - From an operating point with EN high the sequencer sits at reset, so HOLD shorts C2
       until 291 us, a 300 us point reads about a sixth of the gain and the trim clamps at
       code 31.
     - CI fails
     - The gate-level sequencer runs where it acts (wakeup, powerdown). The settled benches run
       the readout core under a bench-level top with HOLD tied low (benches/settled.spice).
     - function, transfer and the loop benches on that top; wakeup and powerdown on the macro
   * - 21
     - Default codes clip 30 uA at slow_cold, and tau_f of R x Cf is 100 ns against 119 ns
       measured, which puts the model's gain 0.73% high.
     - model row fails
     - Model and transistors both run at the codes that the model predicts for 40 mV/uA; tau_f
       comes from a transient of tia_amp, gain_ladder and commutator under clock_gen's phases.
     - model_agreement
   * - 22
     - A commutator without deep n-well keeps its bulks on VMID in the block's own extraction, so
       LVS still matches and a planted fault of that kind passes.
     - faults check fails
     - Every block with an isolated p-well (commutator, gain_ladder) has a VSS substrate ring,
       so a p-well off its deep n-well shorts VMID or S to VSS. The planted copy was run once by
       hand before its entry was written.
     - faults commutator_no_deep_nwell (signoff/commutator.toml), multiplier_short_degeneration
       (function_typical) and control_no_miller (stability_control)
   * - 23
     - The TIA's swing was not held to the specification's 0.4 V: the string is about
       12.1 kohm at slow_cold, so 30 uA asks 0.36 V before the edge overshoot.
     - row unchecked
     - The function bench prints tia_swing_v, the largest |OUT - VMID| over the last period at
       30 uA.
     - tia_swing in signoff/concorr.toml and signoff/crossings.toml
   * - 24
     - WE sat 4.2 mV below VWE at typical and 6.6 mV at slow_cold, most of it the OTA's
       systematic offset from unequal mirror drains.
     - cell bias off
     - Self-cascoded mirrors in we_buffer's OTA, with headroom kept at 1.62 V and -10 C.
     - we_hold (signoff/we_buffer.toml); stability_cascode
   * - 25
     - Each self-biased block's start-up was not shown.
     - start-up unshown
     - No block biases itself: every current comes from IBIAS through the bias block, which
       starts from its power-down clamps. The README says so per block.
     - start_up (signoff/bias.toml); wakeup, which starts the channel from power-down
   * - 26
     - The output ripple was not reported.
     - datasheet gap
     - The function bench prints ripple_mv, the peak-to-peak VOUT over the last period at
       30 uA.
     - function (reported figure)
   * - 27
     - measure/multiplier_offset.py imported the trim, so the measurement layer depended on it.
     - structure
     - The ngspice start-up lines and the channel run are in measure/channel.py, and trim
       imports measure only.
     - tests/test_layers.py
   * - 28
     - clock_gen's internal net ref was its REF pin, since SPICE names are case-blind, so the
       receiver and the sharpen inverter held the pin as a latch. In power-down with REF running
       the sharpen pfet's drain junction charged VDDL to 1.98 V at the first edge at fast_hot,
       and the wakeup bench never woke from a discharged VDDL.
     - wake-up figure wrong, pin loads the clock
     - REF meets the receiver's gates only and is buffered once, on nets named reference; no
       two node names in one scope differ only in case.
     - tests/test_netlist_names.py over every netlist and bench, with the old clock_gen as a
       flagged case; powerdown_vddl and powerdown_ref (signoff/concorr.toml and
       signoff/crossings.toml); the wakeup bench fails unless VDDL is below 0.1 V as EN first
       rises
   * - 29
     - 74.5 nA of the 75.6 nA power-down current at fast_hot flowed in wake_reset, whose
       minimum-length pfets are off and powered there, against 10 nA for the header, the dead
       logic and wake_reset together.
     - budget overrun
     - Every device of wake_reset that is off in power-down is 0.5 um long; the threshold pfet,
       on in power-down, stays short to keep the release point.
     - powerdown_budget at 5 nA (fast_hot in signoff/concorr.toml, every crossing in
       signoff/crossings.toml); the powerdown bench's split by block, tabulated in the datasheet
   * - 30
     - The crossings record gave 1.27 nA of power-down current at fast_passives_high from an
       older run, while the signed-off run gave 75.6 nA.
     - document wrong
     - The record's tables are generated from a run's spec/values.csv by ``make crossings``,
       which names the run and fails on a missing or garbled value or row.
     - tests/test_plots.py; the record's tables, which name their run
   * - 31
     - Between the two choppers the signal is a square, so the loads' time constant tau_L is lost
       at every edge as tau_f is: eta = 1 - 4 (tau_f + tau_L)/T. Loads with tau_L near 170 ns
       would cost 7% of the gain and push the fast corner to code 31, and 10 to 20 ns breaks
       the model row.
     - gain row and model row fail
     - Short loads 128 um wide with 25 mV of degeneration, tau_L at most 5 ns; tau_l in the
       model's eta; Rdeg resized so that the centre code is 12 again. The loads' own gates left
       5.26 ns at fast_hot, so 53 fF across the degeneration puts a zero on their pole.
     - the model bench, which measures tau_l from the multiplier under clock_gen's M and MB against
       its static sweep at every corner and prints it with eta; model_agreement; the trim codes
       of the transfer bench; function_corners
   * - 32
     - P takes the output branch of the mirror only, so two choppers leave the mirror's mismatch
       and flicker at baseband.
     - noise goal missed
     - The mirror's two halves swap diode and output roles on the edges of M and MB.
     - the noise bench's budget by contributor and per-device table, which place the loads'
       and the mirror's halves' noise where the choppers put it
   * - 33
     - Loads in strong inversion and chopper 1's drop put the quad's drains near 0.45 to 0.5 V
       at slow_cold, and the TAP-side pair left saturation above about 20 uA.
     - linearity and gain fail at slow_cold
     - Degenerated short loads at 25 mV; the quad and chopper 1 are lvt switches on their own
       p-wells, so the quad works as a switch in triode and its drop is what it takes from the
       pair's headroom.
     - ``make multiplier-headroom``: TAP swept to 1.26 V at slow_cold with REF held in each phase,
       printing vds - vdsat of the pair and the quad, the on quad's and chopper 1's drops
   * - 34
     - Each swap of chopper 2 and of the mirror moves C_x (V_1 - V_2) between the nodes that it
       joins, on average 4 f C_x (V_1 - V_2), about 200 nA a volt at the input.
     - offset rows at risk across temperature
     - Chopper 2 between the copies' cascodes and the long cascodes, where both sides sit within a few mV;
       small switches.
     - offset at slow_cold and fast_hot with the codes held (the transfer bench); the pumped
       currents printed by ``make multiplier-headroom``; ``make multiplier-offset`` over 40 seeds
   * - 35
     - Scaling the back end by k = 4 makes every nA at P 50 nA at the input, so chopper 2's
       pumping, the sink's mismatch and the drift would break the offset rows.
     - offset rows fail at a corner or sample
     - The back end keeps its impedance; the drawn multiplier's row is 2 nA at P, 25 nA at the
       input.
     - multiplier offset_at_p on the extracted block at every corner; offset and offset_mismatch
   * - 36
     - The offset DAC's step and wake_reset's leakage are DC and ctrl_amp's loop has wide margin,
       so three block rows cannot be lost by the drawing.
     - rows that prove less than claimed
     - The README says per row what the extraction moves: the DAC's step confirms drawn sizes and
       junctions and its matching is earned by construction.
     - the block rows with the schematic's figure beside the extracted one, in the README
   * - 37
     - Flat extraction gives one device a finger, which can double the transfer and wakeup runs;
       past 200 CPU-minutes a 2-core machine misses CI's 120 minutes.
     - CI does not land
     - Parallel fingers of the drawn blocks merged in the extracted netlists that the channel
       simulates, with the mismatch draw scaled to the whole device; the crossings outside CI with
       ``make crossings-run``; the wakeup bench's runs at a corner share one trim.
     - CI time in the README, with each bench's minutes
   * - 38
     - The scaled back end's noise table listed R3 and the degenerated pair only.
     - noise goal missed
     - The back end keeps its impedance, and the noise bench's budget lists every contributor
       with its white and flicker parts and where the choppers put it.
     - the noise bench's budget by contributor, in the datasheet and the README
   * - 39
     - In power-down VMID fed 3.66 to 4.08 uA through the integrator's Vp divider and the hold
       switch, which VDDL's collapse turned on, and VWE fed 250 to 277 nA to ctrl_amp's VRE
       divider.
     - system power in sleep
     - A long nfet on ENABLE at the foot of each divider and in Ra; the hold switch's gates from
       the VDD domain; VOUT clamped low; VRE's filter split so its step at wake keeps the cell's
       charge on time.
     - powerdown's powerdown_vmid and powerdown_vwe rows at every corner, and VOUT's level;
       wakeup's TIA swing after the hold
   * - 40
     - The offset DAC's bits were series positions of m = 2^k devices with shared nodes, which an
       array of whole units in common centroid cannot match in LVS.
     - offset_dac cannot be drawn in common centroid
     - Each 8 nA unit its own stack, repeated 2^k times, each with its own mismatch draw.
     - offset_dac's LVS and step row
   * - 41
     - MIM capacitors larger than the kit generator's 30 um, and the model scales mismatch by mf,
       not mult.
     - drawn capacitor differs from the schematic
     - Units of at most 30 um with mf = m in the integrator (C2 72 units, Cc 5, Cvp 6) and in
       ctrl_amp's VRE filter; ctrl_amp's Miller capacitor comes with its drawing.
     - integrator's DRC, LVS and loop_margin; the function bench
   * - 42
     - ctrl_amp's pull-up has m = 2 without mult = 2, so both units take the sigma of one device.
     - mismatch samples pessimistic at CE
     - mult = 2 beside m = 2.
     - the transfer bench's mismatch samples
   * - 43
     - readout's pin nets, VMID among them, carried no estimated wire load.
     - schematic figures optimistic until drawn
     - Estimated loads on every pin net of readout, 160 fF on VMID for the signal path's length;
       wake_reset's internal nets come with its drawing.
     - the channel benches
   * - 44
     - The DAC's MSB dump nfet had 0.72 V of gate drive against 0.9 V of body bias at slow_cold,
       so a dumped stack fell into triode and carried 10.2 nA instead of 122.5.
     - units do not always flow as designed
     - Transmission gates for every switch to P and every dump.
     - offset_dac's step row, which prints each dump's current at every corner
   * - 45
     - The buffer's bench opened the TIA loop for ac, hiding the path through the ladder and S:
       54.43 degrees in the channel at fast_hot.
     - margin below the specification
     - Rz from 8.1 to 10.9 kohm.
     - stability_tia_buffer_channel
   * - 46
     - The documents left EN at power-up and REF's duty cycle open: with EN high through a slow
       VDD ramp the sequencer is not reset, and the gain follows REF's duty.
     - user misreads
     - The datasheet's EN row and its section Trim state both.
     - the documents; no bench
