Design failures
===============

Each failure met while designing the first cut of the channel, with its cause and its fix. Block
figures come from block decks at the corner named, written while designing and not kept in the
repository, except the multiplier's offset sweep; loop margins come from the loop benches under
`signoff sim`.

Potentiostat
------------

Control loop at 33 degrees (loop_control, typical)
   The first stage had a 0.15 um input pair with a gain near 7, and the cell loads CE with about
   rs, so the output stage's gain fell below 1 and the Miller capacitor was not multiplied. The
   loop gain stayed flat at 7 dB from 10 kHz to 1 MHz and crossed at 2.8 MHz with -150 degrees.
   The pair was lengthened to 0.5 um with 8/1 loads, Cc went from 0.8 to 7.2 pF and the pull-up
   from 10 to 20 uA, for 87 degrees.

Cascode loop at 49 degrees at 5 uA with rs = 2 kohm (loop_cascode, typical)
   A 3 MHz peak of the poorly damped control loop reached the cascode loop through the cell, and
   the OTA had 35 dB of gain with short mirrors. The control loop fix above and longer mirrors
   (NMOS 2 um, PMOS 1 um) give 77.6 degrees.

Bias leakage of 55 nA in power-down (block deck, fast_hot)
   An off pfet_01v8 at 0.15 um leaks about 23 nA/um at ff and 70 C. Every PMOS that can be off
   is 0.25 um long, for 0.27 nA.

ctrl_amp offset of 13.5 mV (block deck, typical)
   Drain-induced barrier lowering in the 0.15 um pair with unequal drain voltages. The longer
   pair and loads matched to the output sink bring RE within 1 mV of VRE.

Mirror ratio 7% off (block deck, typical)
   A 4 um device copying an 8 um diode falls in another model bin. Ratios are built from equal
   units.

Wake-up inrush above the plan (block deck, typical)
   A relaxed 40 nF cell draws 0.48 mA peak at rs = 500 ohm, not the planned 0.25 mA. The
   commutator's bypass is sized for it: 55 mV of drop at 250 uA at slow_cold.

TIA and commutator
------------------

Transmission gates nearly off at 0.9 V (block deck, slow_cold)
   With the body at VSS the lvt nfet's threshold is 0.71 to 0.78 V at slow_cold, and the
   pfet_01v8 threshold is 0.9 to 1.06 V, so a gate at mid-rail had almost no overdrive. The
   nfets sit in isolated p-wells tied to VMID in the commutator and to S in the ladder, and the
   commutator pfets' n-well is tied to VMID. The drop at 30 uA is 28 mV at slow_cold. The drawn
   blocks need a deep n-well.

Buffer input pair drains below their sources (block deck, slow_cold)
   pfet_01v8 needs about 1.0 to 1.2 V of Vsg at 10 uA at slow_cold, so a diode-loaded pair put
   its drains near 0.6 V with inputs at 1.3 V. The buffer's first stage is a folded cascode.

TIA loop at 38 degrees (block deck, typical)
   0.8 pF on the op-amp output let the loop cross at 33.5 MHz. 2.07 pF brings the crossing to
   12 to 14 MHz with 64 to 67 degrees.

Buffer loop at 51 degrees at 5 uA (loop_tia_buffer, fast_hot)
   0.3 pF Miller with 1.9 kohm. 0.4 pF with 4.3 kohm gives 66.6 degrees.

Buffer loop at 57.86 degrees on the drawn op-amp (loop_tia_buffer, fast_hot)
   The extracted tia_amp left the buffer loop 2.86 degrees above its row at 5 uA, where the
   output device carries the least current and its pole is lowest. The nulling resistor went
   from 8 to 16 um, which moves its zero ahead of that pole: 68.15 degrees at fast_hot, and the
   TIA loop's own margin rose from 63.35 to 64.76 degrees at fast_hot_low_supply, each from
   `signoff sim` of the loop benches on commit 567a673. The resistor fits the old outline.

Buffer loop bench unreadable (loop_tia_buffer)
   Breaking FB with the TIA loop closed leaves the buffer's loop gain below 1 at low frequency,
   because the TIA loop takes over. The bench closes the TIA loop for DC only, through a large
   inductor, so S floats on its own capacitance at the frequencies of interest.

Buffer loop at 54.43 degrees in the channel (loop_tia_buffer_channel, fast_hot)
   loop_tia_buffer opens the TIA loop for ac, so it left out the path from OUT through the ladder,
   S and the op-amp back to the buffer's input, which still carries signal at the buffer's 40 MHz
   crossing. Broken only between OUT and FB, with the TIA loop closed, the buffer had 54.43 degrees
   at fast_hot in phase A at 5 uA, against 68.11 on its own bench (`signoff sim` on the tia_amp of
   commit df7d985). Runs with the extraction's resistor or sink edited, made while designing and
   not kept, gave 59.15 degrees for a sixth sink unit and, for Rz, 59.97 at 9.9 kohm, 61.99 at 10.9
   and 63.36 at 11.8 at fast_hot, while a higher Rz lifts the crossing at slow_cold, to 74.64
   degrees at 10.9 kohm, 67.30 at 11.8 and 52.40 at 13.7. Rz went from 8.1 to 10.9 kohm, drawn 0.35
   um wide because at 0.69 um it reached the lower channel's risers and LVS found buffer_miller
   shorted to them: 62.34 degrees at fast_hot and 62.67 at fast_hot_low_supply, each from `signoff
   sim` of the drawn block.

TIA settles slower than 100 ns (block transient, three corners)
   The loop's bandwidth, the 5 ns clock overlap and the tap tree add about 20 ns to R x Cf:
   119 ns at typical (eta 0.953), 152 ns at slow_cold (0.939) and 96 ns at fast_hot (0.962).
   Code 12 comes out about 0.8% low at typical; Cf is kept at 9.37 pF and the trim takes the
   difference out.

Correlator and integrator
-------------------------

Multiplier loads in triode (block deck, typical)
   The quad drains sat at 0.57 V because the guessed cascode-bias diodes were too weak. A replica
   cascode over a resistor drop now sets each cascode bias.

Reff of 116 to 118 kohm against 102 kohm (block deck, typical)
   With the linear pair's body at VSS, Reff = n Rdeg + 2/gm. The pair's body is tied to its
   source (an isolated p-well in layout) and the Rdeg unit set to 30.9 um.

Gm collapsing 14% above TAP = 1.2 V (block deck, slow_cold)
   The TAP-side pair entered triode with the quad drain at 0.68 V. Wider 0.15 um loads with less
   degeneration raise the drain.

Load cascodes in triode (block deck, fast_hot)
   Vsg of the loads falls to 0.37 V, putting the quad drain at VDD - 0.4 V. The resistor drop of
   the PMOS cascode bias went from 0.34 to 0.22 V.

Mirror mismatch fifty times too large (block mismatch run, typical)
   Kit devices with m= shared one mismatch draw at the area of a single device. Every kit device
   with m= also carries mult= so its draw scales with its area.

Unchopped multiplier offset of 73 nA sigma at P (60 mismatch seeds, typical)
   The quad drain must stay near 0.7 V at slow_cold, which leaves about 0.1 V of degeneration
   above a weak-inversion load. Three attempts with 0.15 um loads gave 154, 99.6 and 72.6 nA
   sigma against the 25 nA budget, and the CI run in a clean clone on commit dcdccb5 then showed
   two of eight mismatch samples past the offset DAC's range, one 200.6 nA off at 1.62 V and
   -10 C. A fourth attempt with eight times the load area and 0.15 V of degeneration gave 21.7 nA
   in the block deck, but the smaller Vsg put the lighter side's load cascode in triode at
   fast_hot: the held gain fell 5.5% at 1.98 V and 70 C (transfer at fast_hot under signoff sim).
   The fix is in the threshold's roll-off: 0.25 um loads, twelve times wider, keep the slow_cold
   Vsg and raise the fast_hot one. With 7.07/255.5 um degeneration units and the NMOS mirror at 4
   um with twice the units, `make multiplier-offset` gives 18.9 nA over 40 seeds at typical.
   Block operating points put the quad drain at 0.704 V at slow_cold with TAP at 1.26 V, and
   0.245 V on the lighter cascode at fast_hot against 0.100 V before.

Integrator loop gain of 29 dB at zero current (loop_integrator, typical)
   At VOUT = 0.1 V the output NMOS is in triode. The bench measures at outputs of 0.3 and 1.3 V
   with a bench current into P, and in the hold.

Offset DAC step of 8.86 nA (block deck, typical)
   A 10-device series stack; 11 devices give 8.085 nA.

Integrator op-amp offset of 2.4 mV sigma (block mismatch run, typical)
   The pair was made six units wide and the loads 6/4, for 1.49 mV.

WE held 4.2 mV below VWE at typical and 6.6 mV at slow_cold (block deck, 30 uA)
   Most of the error was the OTA's systematic offset, not its gain: 5.9 mV of it was already
   there at 5 uA, because the mirrors' drains sat at very different voltages (at slow_cold the
   PMOS diode had 1.17 V across it against 0.31 V on its copy). Longer mirrors gave 3.80 mV,
   a 16/4 PMOS 3.66 mV and a 24/6 PMOS 4.80 mV, worse since its higher Vsg lowered the turning
   node. Self-cascoded NMOS mirrors (8/1 over 4/4) gave 2.25 mV, and adding a 32/1 over 16/4
   PMOS gave 1.81 mV but took the cascode loop to 58.2 degrees at typical. The PMOS mirror is
   16/0.5 over 8/2, for 1.95 mV and 65.6 degrees (we_buffer_hold, loop_cascode, slow_cold).

Chopped back end
----------------

Electrode noise of the front end left leading (noise, typical)
   With the back end chopped, the WE buffer's and the control amplifier's flicker led the budget.
   The WE buffer took four times the current and its mirrors four times the width, and the control
   amplifier a 20 uA tail, a 40/1 um pair and 39 pF on VRE. The buffer's first pair, 80/0.3 um,
   left its tail 44 mV at ss, -10 C and 1.62 V; a 160/0.15 um pair of the same area leaves it 0.2 V.

Noise estimate of 15.96 nA on the chopped multiplier (noise, typical)
   The noise bench's list of chopped devices still named only the quad and the pair, so it counted
   the loads and their copies at baseband, 5.9 nA of flicker each, and the mirror's halves at
   5.1 nA, though the choppers carry all of them to 100 kHz. The list now names them, and the same
   netlists give 7.82 nA.

Cascode mismatch after chopper 2 (make multiplier-offset)
   The cascodes between chopper 2 and P, 8/1 um in 18 units, were the largest offset at P left:
   their mismatch moves a foot, and the copy's vsd with it. They went to 8/2 um in 72 units.

Offset at P of 2.41 nA sigma against its 2 nA budget (make multiplier-offset, typical, commit 02396fe)
   Seeds with mismatch left in one group of devices only, in a copy of the netlist not kept, put
   1.89 nA rms on the long cascodes, 1.20 nA inside the choppers and 0.64 nA on the mirror's
   cascodes: the copies' 14 uS of output conductance turned the cascodes' Vsg mismatch at the feet
   into current. A cascode under each copy, inside chopper 2 as the loads' are, fixes the copies'
   vsd; the long cascodes became lvt, 8/2 um in 18 units, since cascode_p at 0.20 V at slow_cold
   left no room for a lower gate, and the mirror's cascodes four times the area. The same 40 seeds
   give 1.08 nA (commit 543b550), and the corners without mismatch 0.145, 0.602 and 0.474 nA.

Centre code 11 at typical (function and transfer, typical)
   With Rdeg units of 28.7 um the function bench gave 40.648 mV/uA at code 12 and the trim chose
   code 11; units of 29.2 um gave 40.083 mV/uA. The copy cascodes then kept the copies from losing
   2.5 % of their current, for 41.317 mV/uA (commit 85e914b), and units of 30.2 um give
   40.203 mV/uA (commit 543b550).

tau_l moved 2 ns by the model deck's edges (model, typical)
   The model's multiplier deck first stepped TAP on M's edges, so each TAP edge sat astride the
   quad's switching and tau_l moved by about 2 ns with the step's timing. TAP now moves 10 ns after
   M with 20 ns edges, as the TIA's output does.

Loads' lag of 5.37 ns at fast_hot against the plan's 5 ns (model, fast_hot, commit 543b550)
   The copy cascodes add a node between each copy and chopper 2, and tau_l at fast_hot rose from
   4.71 to 5.37 ns; eta loses 0.03 % more and the model row holds. A smaller copy cascode, with the
   load cascodes and their replica scaled to match, is the next thing to try. It is not built, and
   the figure stands in signoff/pending.

Model agreement of 0.526% at fast_hot (model, fast_hot)
   The model fell below the transistors by an error growing about as the square of the current,
   5.26 mV at 30 uA. Two causes were found in the model's block decks. Their bias lines came from
   10 uA bench sources with 10 Mohm across them, where the channel takes them from the bias block,
   and they set the multiplier's Gm and the TIA's pole; the decks now include the bias block as the
   channel does. And the static fit took a quadratic with a free constant for the degenerated
   pair's odd transfer, which put the model above the sweep at low TAP; it is now a linear and a
   cubic term from zero, and the model's compression is a TAP^2 term. Both together give 0.235%
   at fast_hot; their shares were not run apart.

Layout
------

Devices drawn over each other (all drawn blocks)
   The kit's generators always draw at the cell's origin and reset the box, so two devices drawn
   flat in one cell landed on top of each other. Each device is drawn in a cell of its own and
   placed with getcell.

Undersized contacts (tia_amp)
   With `units microns` the generators drew contacts below the 0.17 um minimum. The scripts keep
   Magic's internal units and give coordinates with an um suffix.

Metal2 and via2 spacing (tia_amp, 7 KLayout errors on m2.2 and 7 on via2.2, 42 in Magic)
   Risers of one net 0.395 um apart each had a via2 of their own, and a bridge ended 0.115 um
   from the next via of the same net. Such risers share one via and are bridged in metal2, and
   bridges reach only where no riser of another net passes between.

tia_amp at 6322 um2 (first floorplan)
   NMOS and PMOS rows side by side with one routing channel put the folding sources far from the
   pair. Two channels with metal4 bridges, the PMOS row above the NMOS row, give 3855 um2.

MIM larger than the generator (tia_amp, bias)
   The MIM generator stops at 30 um a side. The TIA's 32 x 32 um load became two 22.6 um units
   (0.25% more) and the bias block's 100 x 100 um decoupling sixteen 25 um units (20.30 pF
   against 20.08 pF), in the schematics too.

MIM plate and latch-up rules (we_buffer)
   A bottom plate left off the VSS track failed LVS, the top plate's via to metal3 sat 1.15 um
   from the MIM (capm.2b_a, capm.11), and diffusion lay more than 15 um from a tap (LU.2, LU.3).
   The track reaches the plate, the via sits 2 um away, and a tap stands every eight columns.

Commutator contacts, wells and straps (commutator)
   Contact cuts laid along the whole metal1 strap landed off the ring's local interconnect and
   made islands, the kit's single gate pads were under the metal1 minimum area, and separate
   pfet n-wells stood too close together. Cuts sit only over the rings, both rows of gate
   contacts are joined by bars, and one n-well covers the pfet row. The VDD strap first ran on
   the deep n-well ring's top edge across the S, VMID and D lines, which DRC does not see; it
   runs on the bottom edge, which no line crosses.

Capacitor row shorts and spacing (gain_ladder)
   A thin metal3 bar joining the bottom plates broke capm.11, and a metal4 bar over the top
   plates touched the generator's metal4 tab of each bottom plate, shorting S to OUT. One metal3
   plate lies under the whole row, and the top plates are joined by a bar above the row with
   stubs down to each plate.

Extracted step 1.5526% against 1.5387% on the schematic (gain_ladder_steps, typical)
   The shorted dummy units floated, so the operating point was singular and ngspice fell back to
   a transient one, leaving tree nodes 0.1 to 0.4 mV off. The dummies are tied to their row's
   substrate ring.

Ladder units drawn 0.66 um long (gain_ladder)
   The generator snaps the 0.655 um unit to 0.66 um, and LVS does not compare resistor bodies,
   so the extracted tap at code 12 sat 0.26% above the schematic's. The schematic's units are
   0.66 um, as drawn.

Bias start-up read 48 us (bias_start)
   Trapezoidal integration made each line's current step 0.27 uA back and forth, so no line
   stayed inside 1% of its final value. The bench integrates with gear.


Multiplier's ENABLE_B shorted to VSS (multiplier, first extraction)
   The resistors' metal1 risers came up from below the track band at the same x as gate risers
   coming down from above and overlapped between their two tracks. The resistors' risers are on
   metal3, with a via2 at the track.

Multiplier's latch-up and tap rules (multiplier)
   2 um taps tens of um apart and the 20 um pair in the deep n-well failed LU.2, LU.3 and LU.2.1,
   and the deep n-well ring's VDD taps had 0.165 um of n-well beyond them (diff/tap.10). Taps are
   as tall as the devices, every 5 to 8 fingers, and the ring's taps moved 0.13 um inward. LVS
   also found the mirror cascodes 80 um wide against 72: the drawing's role list held ten fingers
   a side instead of nine.

Extracted multiplier offset 3 to 8 times the schematic's (multiplier_offset, first drawing)
   Each clocked switch's gate riser ran 0.32 um beside the next device's source strip, so M and
   MB coupled unequally into the switched nets (sink_foot saw 0.82 fF from M and 0.10 fF from MB)
   and P's mean was 1.23, 1.53 and 0.71 nA at typical, slow_cold and fast_hot. A 1.5 um gap after
   each clocked switch gives 0.54, 0.94 and 0.08 nA.

Integrator's latch-up and MIM spacing (integrator, first drawing)
   The pair's 20 um fingers had p-diffusion 18 um from 2 um well taps (LU.3, 28 hits), and at a
   31.6 um column pitch each MIM sat 1.14 um from the next unit's metal3 plate against 1.34 um
   (capm.11). Full-height n-taps stand every fourth finger, and the MIM columns are on a 32 um
   pitch.

Offset DAC's taps and latch-up (offset_dac, first drawing)
   The tap ring's local interconnect was drawn exactly over its contact strip, leaving the corner
   contacts without overhang (li.5); the first array was one 49 um tall diffusion (LU.3); the line
   nfets had a tap only every eight devices (LU.2). Each side's contacts stop 0.2 um short of its
   ends, each unit's stack is split with a tap row between, and the line is a column array in a
   tap ring, which also took the block from 19,217 to 8,210 um2. When the two-device units changed
   the ring's height, the cuts of two tap lines meeting at a corner landed 0.04 um apart
   (licon.2); each line's contacts are held 0.3 um back from its ends.

Channel
-------

REF pin held by a latch, VDDL charged in power-down (powerdown, fast_hot, commit a245175)
   clock_gen named its buffered reference ref, which ngspice reads as the REF pin, so the
   receiver and the sharpen inverter formed a latch on the pin that the REF driver had to
   overpower. With EN low and REF running, the sharpen pfet's drain junction charged VDDL from
   2 mV to 1.98 V at the first REF edge, and every wake-up in the wakeup bench started from a
   charged VDDL. The internal nets are now reference, reference_b and reference_delayed, REF
   meets only the receiver's gates, and a unit test fails on any two node names in one scope
   that differ only in case.

MB lagging M after the REF buffer (block deck, three corners)
   With REF buffered once, MB comes three inverters after the pin and M two, so MB lagged M by
   40 to 110 ps, more than the 25 to 102 ps that M had lagged MB before. The sharpen inverter is
   now four times the receiver, which leaves 1 to 61 ps; the make-before-break overlap moved by
   less than 20 ps. The block deck, clock_gen with its commutator and quad loads, was written
   while designing and not kept.

wake_reset leaking 74.5 nA in power-down (powerdown, fast_hot)
   Its 0.15 um pfets that are off in power-down leaked 21 nA (the first squaring inverter) and
   55 nA (the RESET_B driver), about 30 nA/um at ff and 70 C. Every device that is off in
   power-down is now 0.5 um long, and the block draws 0.015 nA there in `signoff sim` of powerdown
   at fast_hot on commit 3342d06.

Release point moved with long channels (block deck, fast_hot)
   With the threshold pfet also 0.5 um long, a slow VDDL ramp released RESET_B at VDD - 0.92 V
   instead of VDD - 0.57 V, and eight times its width moved that by only 35 mV. It stays
   0.15 um long: it conducts in power-down, so its leakage flows only when awake.

Crossings record out of date (document Crossings)
   Its tables were typed from the run on commit 0bfbd4b and still gave 1.27 nA of power-down
   current at fast_passives_high after a later run gave 75.6 nA. The tables are now generated
   from a run's values by ``make crossings``.

Demo stopped in a clean clone (make demo)
   The demo target simulated the drawn blocks without building their layout, and a fresh
   machine has no numpy. It now depends on the layout and on a target that installs numpy.

Eta below plan and gain 0.9% low at code 12 (function, typical)
   The TIA's slower settling takes the default-code gain to 39.65 mV/uA. The trim picks code 13
   at typical.

Gain judged away from its condition (transfer)
   The bench took the gain error from the captures at the corner's supply and temperature,
   and for a mismatch sample the worst of three conditions, where the row states 1.8 V and
   27 C; one sample read 1.11% at -10 C from drift alone. The gain error now comes from the
   trim's own line at the picked codes. The drift is printed as gain_drift_pct and, for each
   mismatch sample, in its held-code lines.

Wake-up operating point diverged at fast_hot, rs = 500 ohm (CI run in a clean clone on commit 222c17a)
   With EN low the electrodes float, and once the faradaic branches saturate the cell's solution
   has no path to ground, so the operating point put it near 1.7e15 V and the transient stopped at
   its first step. The cell now leaks 1 Gohm from its solution to ground, for the tissue: 0.25 nA
   with RE held at 0.25 V.

First capture restarted and still unsettled (transfer, typical)
   The start on VOUT was the predicted period mean, but the record starts 1 us before REF rises,
   near the ripple's low point, 2.14% of the signal below the mean. A 30 uA point started 25 mV
   high, and its rerun from the extrapolated final value was still 5 mV away after 100 us. The
   start is now the mean less that share, scaled by T/tau of the corner.

CI at 227 CPU-minutes against 150 (CI run in a clean clone on commit 04f4bc3)
   After the chopped back end the CI run took 248 CPU-minutes with other work beside it (commit
   94c2b71) and 227 alone. A 100 us capture took 23.7 s of CPU on the design before and 25.3 s on
   the new one, so the circuits' growth was not the cause; the same capture with the five drawn
   blocks from their schematics took a third of the time, and with we_buffer's schematic alone
   half, since Magic gives each of the redrawn buffer's fingers a device of its own. The channel
   now simulates the extractions with parallel fingers merged, and the wakeup bench's two runs at a
   corner share one trim: 145.5 CPU-minutes on commit 591ec59. The run on a94f3b1, with the same
   benches, took 176.6 on a machine a fifth slower, so the captures now step at 250 ns rather than
   100 ns, which moved a 100 us capture's period mean by at most 0.06 mV and took a fifth off its
   CPU time: 127.6 CPU-minutes on commit d8a81c2. These captures were run while designing and not
   kept.

Model
-----

Trim yield on the model at 79% against the 95% stretch goal (trim_yield, typical)
   The ladder steps by 1.3% of Rk, so a trimmed gain can still be up to 0.65% from 40 mV/uA. The
   sigmas that the run prints spread the draws' gain before trim by 0.56% through the model's
   equation (Reff 0.44%, compression 0.25%, R3 0.15%, the ladder 0.17%), which scatters the seeds
   over the whole step, and only about 0.5/0.65 of them land within 0.5%. Three trims, each run as
   `signoff sim signoff/concorr.toml trim_yield --corner typical`, give the same figure: the
   predicted code with one neighbour checked near the middle of a step, 79% on commit c54a996; both
   neighbours of the predicted code measured and the nearest kept, 79% on commit acd7686; every
   code of the ladder measured and the nearest kept, 79% on commit 93ca338. The last is the best
   that any choice of gain code can do, and the offset DAC moves only the intercept, so the row is
   out of reach with this ladder. The second and third trims are reverted, since each adds captures
   to every trim and gains nothing. 95% needs a step of about 1.05% or less, which over the same
   0.84 to 1.24 span needs a sixth gain bit. It is not built, and the row stands in
   signoff/pending.

Sequencer
---------

REF's edge too slow for the clock tree (flow)
   The first flow run constrained REF with the benches' 2 ns edges, and the clock tree's first
   buffer reported a slew of 2.00 ns against the kit's 1.5 ns limit, one violation that no repair
   can reach at an input port. REF's edges at the pin are now constrained to 1 ns.

Sequencer outputs read as unknown (logic_bench)
   The first cut named the bench's event nodes hold and ready beside the analog HOLD and READY.
   ngspice folds case, so each pair was one node driven twice, and the bridges read the sequencer's
   outputs as unknown or stale. The event nodes now have names of their own.

Sequencer counted short after a short EN-low (wakeup, slow_cold, rs = 2 kohm)
   The first wakeup run with the gate-level sequencer released HOLD after 21 REF cycles and raised
   READY after 66 on the second wake-up, though the counter was cleared to its start. The same
   gate netlist on ideal sources gave 30 and 75 at reltol 1e-4 and short or long counts at
   2e-3: a time step spanned a flip-flop's clock edge and its D changing. The macro bench now puts
   breakpoints through each REF rising edge, and the gate netlist alone then counts 30 and 75 on
   both wake-ups at slow_cold, typical and fast_hot at reltol 2e-3. The same run showed that six
   digits printed EN's 1.02 ms edge and its end alike; the wakeup bench now writes nine.

Hold of 20 REF cycles too short (wakeup, slow_cold, rs = 2 kohm)
   With HOLD_CYCLES at 20 the inrush of the relaxed cell was still flowing when the commutator
   left its bypass, and the TIA swung 0.420 V from mid-rail against the 0.4 V of the TIA swing row.
   At 25 cycles it swung 0.391 V, 8 mV above its settled swing at 30 uA, so the inrush still
   reached the TIA. At 30 cycles the swing after the hold is the settled one, 0.383 V, and the hold
   stays at 30. Each count was run once by signoff sim of wakeup at slow_cold and rs = 2 kohm on
   commit 45851c6 with the count changed in a copy.

READY high for one cycle after a short EN-low (wakeup, slow_cold, rs = 0.5 kohm, CI run in a clean clone on commit 04f4bc3)
   The synchroniser's two stages took the same REF edge. At the first edge after the release the
   first stage rose 0.7 ns after the edge, close behind it at VDDL = 1.61 V and -10 C; the second
   stage's output stayed low and then flipped 0.48 us later, in the middle of the period, with no
   edge, releasing the counter so that it loaded a wrong count and READY rose for one cycle.
   A rerun of the record with every sequencer node probed showed it. The first stage now takes
   REF's falling edge, so the second never races it and the first has half a period to settle; the
   stock flow's worst hold slack went from 0.093 to 0.188 ns. The macro bench's breakpoints now
   also run through the 4 ns after each rising edge; a rerun of the same record with those
   breakpoints and the old synchroniser counted correctly, so the time step had a share in it.

Logic bench unable to open the sequencer (CI run in a clean clone on commit 94c2b71)
   The bench named the compiled sequencer by its full path in the d_cosim model line, and ngspice
   folds the case of a .model line, path and all. The clone's folder had capitals, so Icarus found
   no program, the sequencer sat still and 16 of 19 checks failed. The program is now named from
   the run folder, and a log that says the program could not be opened fails the bench.

Sequencer's schematic missing in the crossings run (powerdown_current)
   The sequencer's cell named only its gate-level netlist. signoff sim of powerdown and the
   concorr run took it, but signoff run of crossings looked for a schematic at
   netlist/sequencer.spice and stopped the row. The cell now names the gate-level netlist as both.

Powerdown's time-out too close to its run (CI time)
   With the gate-level sequencer in the macro, powerdown's longest run in the CI run on commit
   b5ea3d6 was 1.56 minutes at a crossing corner, so the 5-minute time-out stood only 7% above
   three times the run. The time-out is now 10 minutes.

VMID feeding 4,070 nA in power-down (powerdown, fast_hot, commit 185b3fa)
   The integrator's Vp divider hung from VMID to VSS, and the hold pfet's gate came from VDDL,
   whose collapse turned it on, so VMID also drove VOUT's load through Ra. A long nfet on ENABLE
   stands at the divider's foot and another in Ra at P, the hold switch's gates come from a NAND
   and a NOR on the VDD domain with ENABLE, and VOUT is clamped low: 0.034 nA. ctrl_amp's VRE
   divider took 267 nA from VWE the same way and has a foot switch too: 0.0073 nA.

TIA swing after the hold of 0.3858 V with the VRE foot switch (wakeup, slow_cold, rs = 2 kohm)
   With the divider's foot open in power-down, VRE floats up to VWE and fell back to its level
   with the filter's 22 us at wake, so the relaxed cell charged later and still drew current at
   the hold's end. The filter is split so the foot switch's step carries VRE to its level: with 19
   of 31 units on the foot the swing was 0.3801 V, with 20 it is 0.3798 V, as before the switch.

Function captures not settled at slow_cold (function, slow_cold, commit 185b3fa)
   Judged as the transfer is, from two period means 40 us apart, the 20 and 30 uA captures were 1.6
   and 2.4 mV from their final values: each run started at the typical gain's level, up to 0.15 V
   from the corner's. The bench now runs 20 uA first, starts the others from the gain it found, at
   the ripple's low point, and reruns a capture more than 0.4 mV from its extrapolated final value
   for 201 us from there. A first rerun of 121 us was left 0.72 mV out, since the rerun's other
   states start from the operating point and kick VOUT by up to 4 mV.

Drawn offset DAC adding 56% to a channel run (function, typical)
   Each 8 nA unit was a stack of eleven w=1 l=4 pfets, so the drawn DAC brought 545 devices into
   every channel run, which parallel fingers cannot merge: the function bench at typical took
   361.8 CPU-seconds against 232.4 with the schematic, run side by side. The kit's continuous
   models bin pfets up to l = 20.2 um, so a unit is now two w=1.15 l=19 pfets (43.7 um2 of gate
   against 44) and the extraction merges to 122 devices: 117.0 CPU-seconds against 288.4 for the
   eleven-device drawing, side by side. The units and the l=4 reference now sit in different
   length bins, so the step spreads from 7.11 nA at slow_cold to 8.81 nA at fast_hot, against 7.67
   to 8.34 before; the trim picks its code at each corner, so this moves only the half step.

Offset after trim of 60.1 nA at slow_cold (transfer, slow_cold, commit 66962cb)
   The power-down switches at the foot of the integrator's Vp divider and in Ra, 10/0.5 um with
   about 200 ohm on, raised Vp by 0.29 mV and Ra by 0.04%, moving the intercept by 0.7 mV, 18 nA at
   the input: 42.372 nA before them. Runs with the multiplier, the integrator or the DAC from its
   schematic gave 65.1, 60.3 and 60.1 nA, so the drawing had no share. Each switch is now ten
   such units, about 20 ohm: 41.0 nA at slow_cold and 42.5 nA at fast_hot (signoff sim of transfer
   at each corner on commit 37717e0, no mismatch samples).

VMID feeding 54 nA in power-down through the offset DAC (powerdown, fast_hot, commit 37717e0)
   With transmission gates on every bit, a clear bit's dump pfet (gate OFFSk, low) and its pfet to
   P (gate OFFSk_B, which falls with VDDL) both conducted in power-down, so VMID fed P and VOUT's
   clamp through R3. The bits now reach P through one transmission gate on ENABLE and ENABLE_B,
   which opens in power-down: 0.338 nA.

TIA swing of 0.39363 V at the crossing fast_passives_high (make crossings-run on commit 591ec59)
   The TIA's output swings across the whole string, 97 units, at 30 uA, and the hot, fast, high
   sheet crossing put it 3.6% above the 0.38 V that the back end's drawing was to keep. The
   string's units are 0.56 um long, 5.1% less resistance, and R3, Ra and the Vp divider's units
   32.1 um, 5.4% more, so the gain holds and the intercept's ratios do not move: 0.37463 V there
   (signoff sim of crossings' function at fast_passives_high on this change). The integrator's tau
   is 5.4% longer, and the benches' estimate of it follows.

Multiplier's area of 62,596 um2 in one row (multiplier, first drawing)
   The first drawing was one 706 um row with its resistors under a fifth of its track band,
   against the plan's 20,000 um2. Folded into four bands, each with its own tracks, with the
   resistors beside the deep n-well over the tails and metal2 tracks 0.2 um apart, it is
   19,928 um2.

Loads' lag of 7.57 to 8.58 ns on the folded multiplier (model, CI run in a clean clone on commit dea9ec1)
   In the second band chopper 1, the load clamps and chopper 2 sat far from the columns that join
   the bands, so the load, quad and copy tracks ran about 165 um side by side; and the fold cut
   the degeneration nodes' tracks from about 590 to 104 um, losing the 50 fF between them that had
   acted as a lead across the degeneration in the first drawing (1.37 ns at typical there, 9.06
   ns with that capacitance taken out, in a scratch copy of the model's multiplier run). The
   schematic alone gave 5.26 ns at fast_hot, from the loads' and copies' own gates. The switches
   now sit beside the columns, the load tracks apart, and a 5 um MIM of 53 fF across the
   degeneration, in the schematic too, puts its zero on the loads' pole: 1.88, 0.07 and 3.67 ns
   at typical, slow_cold and fast_hot (signoff sim of model on the multiplier's branch).

Planted fault not applied to the drawn multiplier (CI run in a clean clone on commit dea9ec1)
   multiplier_short_degeneration patched the schematic only, and the channel, which now simulates
   the drawn multiplier, refused an extraction that no longer matched it, so the fault gave no
   value instead of failing function_typical. The patch now shortens the string in the schematic
   and in the drawing, and the fault's build remakes the layout: 56.331 mV/uA, a fail.
