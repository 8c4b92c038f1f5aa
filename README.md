# concorr

concorr is a duty-cycled amperometric glucose readout channel for SKY130, delivered as a hard macro
with production trim for the analog front end of a wearable microcontroller. A potentiostat holds a
three-electrode microneedle cell at 0.4 V. The working-electrode current (5 to 30 uA) is chopped by
the 100 kHz reference, converted by a TIA and correlated with the same reference in a Gilbert
multiplier, so the converter's offset and flicker noise are moved away from the signal. A lossy
integrator gives VOUT = 0.1 V + 40 mV/uA x I, that is 0.3 to 1.3 V, and a 5-bit gain ladder and a
5-bit offset DAC take out process spread at test.

```
           VWE                       REF --> clock_gen --> PHI_S/PHI_M (make before break), M/MB
            |                                    |                 |
 WE --[we_buffer]--D--[commutator]--S--[tia_amp + gain_ladder]--TAP--[multiplier]--P--[integrator]--> VOUT
 RE --\   (regulated cascode)  |  \-- VMID          (string, 32 taps)      VMID --/      |
 CE <-[ctrl_amp] <- VRE = 5/13 VWE                                               [offset_dac]
       [bias] from IBIAS feeds every block; EN powers all down, floats WE, RE, CE and switches VDDL
```

## Start

On a machine of this kind, with the tools and the kit that `.ci/run` checks for, two commands from
a clean clone, each installing the Python packages it uses from PyPI:

| Command | What it does |
|---|---|
| `make demo` | installs numpy and scipy, draws the eight blocks into build/layout and runs the channel at the typical corner; 176 s in a clean clone of commit f5af4ee with an empty HOME |
| `bash .ci/run` | installs numpy, scipy and pytest and runs the tests, `make test` |

The specification names numpy and scipy for the trim procedure: the trim and every measurement
use numpy, and the trim yield's confidence interval scipy.

## Results

From signoff's spec tables of the CI run in a clean clone on commit dbf0c8e, 2026-12-25, which ended
SIGNOFF PASS for every configuration; the two stretch rows missed gate nothing and stand in
signoff/pending. The eight drawn blocks (bias, we_buffer, commutator, tia_amp, gain_ladder,
multiplier, integrator, offset_dac) are simulated from their extracted layouts, capacitance only,
with parallel fingers merged; ctrl_amp, clock_gen and wake_reset from their schematics with
estimated wire loads, as are the top's wires until the macro is drawn. The Netlist column names the
blocks that a row's runs simulated from schematics: the benches on the readout core hold clock_gen
and ctrl_amp, the wakeup and powerdown benches, which run the whole macro, wake_reset too, and the
loop benches place only the blocks of their loop. The sequencer runs as its gate-level netlist on
the kit's cells. A row with a limit shows its worst over the corners and mismatch samples, a
reported row its typical value. The last six rows are the project's own: five with limits tighter
than the specification's or, for VMID and VWE, none in it, and the TIA's buffer in the channel,
which the specification's stability row asks for and no locked row holds.

| Row | Limit | Result | Where | Netlist | Status |
|---|---|---|---|---|---|
| Gain from 5 and 20 uA, default codes, typical | 38 to 42 mV/uA | 40.347 mV/uA | typical | extracted but clock_gen, ctrl_amp | met |
| Gain from 5 and 20 uA, default codes, within reach of the gain trim | 32 to 48 mV/uA | 45.448 mV/uA | slow_cold | extracted but clock_gen, ctrl_amp | met |
| Largest TIA output swing from mid-rail over one reference period at 30 uA | at most 0.4 V | 0.35945 V | slow_cold | extracted but clock_gen, ctrl_amp | met |
| Gain error against 40 mV/uA after trim, 1.8 V, 27 C | at most 1 % | 0.61932 % | typical | extracted but clock_gen, ctrl_amp | met |
| Gain error after trim, mismatch runs | at most 1 % | 0.63136 % | typical sample 5 | extracted but clock_gen, ctrl_amp | met |
| Deviation from the best straight line, 5 to 30 uA, share of span | at most 1 % | 0.12913 % | fast_hot | extracted but clock_gen, ctrl_amp | met |
| Input-referred offset after trim | at most 150 nA | 56.893 nA | fast_hot | extracted but clock_gen, ctrl_amp | met |
| Input-referred offset after trim, mismatch runs | at most 150 nA | 61.134 nA | typical sample 8 | extracted but clock_gen, ctrl_amp | met |
| Gain error before trim (reported) | none | 0.61932 % | typical | extracted but clock_gen, ctrl_amp | reported |
| Input-referred offset before trim (reported) | none | 32.386 nA | typical | extracted but clock_gen, ctrl_amp | reported |
| Gain at the corner's supply and temperature against 1.8 V, 27 C, trimmed (reported) | none | -0.32854 to 0 % | slow_cold, fast_hot | extracted but clock_gen, ctrl_amp | reported |
| Wake-up from a relaxed 40 nF cell to 0.5% of final at 30 uA | at most 1000 us | 690 us | slow_cold rs=500 | extracted but clock_gen, ctrl_amp, wake_reset | met |
| Supply current in power-down, bench pins excluded | at most 100 nA | 1.4152 nA | fast_hot | extracted but clock_gen, ctrl_amp, wake_reset | met |
| Active power, sensor current excluded | at most 2 mW | 0.66643 mW | typical | extracted but clock_gen, ctrl_amp | met |
| Phase margin, potentiostat control loop | at least 55 deg | 61.8 deg | fast_hot cdl=40 nF rs=500 | extracted but ctrl_amp | met |
| Phase margin, regulated-cascode loop | at least 55 deg | 79.87 deg | fast_hot cdl=10 nF rs=500 | extracted but ctrl_amp | met |
| Phase margin, TIA loop | at least 55 deg | 66.08 deg | fast_hot cdl=10 nF rs=2000 | extracted but ctrl_amp | met |
| Phase margin, the TIA's unity-gain output buffer | at least 55 deg | 74.47 deg | fast_hot | extracted | met |
| Phase margin, integrator op-amp loop | at least 55 deg | 61.74 deg | fast_hot | extracted | met |
| Input-referred noise over the integrator's noise bandwidth (.noise estimate) | at most 3 nA | 7.806 nA | typical | extracted but clock_gen, ctrl_amp | missed (stretch) |
| Model against transistors at 5, 15 and 30 uA, share of span | at most 0.5 % | 0.23876 % | fast_hot | model against transistors | met |
| Seeds within 0.5% gain error after trim (model) | at least 95 % | 78 % | typical | model | missed (stretch) |
| Self-checking logic bench around the model: failures | at most 0 | 0 | once | sequencer RTL in Icarus, channel model | met |
| Outputs unknown after reset (Icarus) | at most 0 | 0 | once | sequencer RTL | met |
| Routing violations of the logic (stock OpenROAD flow) | at most 0 | 0 | slow and fast Liberty | routed | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 4998.9 ns | slow and fast Liberty | routed | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.18778 ns | slow and fast Liberty | routed | met |
| Supply current in power-down, bench pins excluded, within the 5 nA budget | at most 5 nA | 1.4152 nA | fast_hot | extracted but clock_gen, ctrl_amp, wake_reset | met |
| VDDL's mean in power-down, REF running | at most 0.1 V | 0.059784 V | typical | extracted but clock_gen, ctrl_amp, wake_reset | met |
| REF pin's mean current in power-down, over whole periods | at most 10 nA | 0.17297 nA | fast_hot | extracted but clock_gen, ctrl_amp, wake_reset | met |
| VMID pin's mean current in power-down, magnitude (design review, case 39) | at most 10 nA | 0.3376 nA | fast_hot | extracted but clock_gen, ctrl_amp, wake_reset | met |
| VWE pin's mean current in power-down, magnitude (design review, case 39) | at most 10 nA | 0.0073172 nA | fast_hot | extracted but clock_gen, ctrl_amp, wake_reset | met |
| Phase margin, the TIA's output buffer with the TIA loop closed, both REF phases, 5 and 30 uA (design review, case 45) | at least 55 deg | 62.34 deg | fast_hot | extracted but ctrl_amp | met |

The wakeup bench wakes the macro twice, from a discharged VDDL and again after EN has been low for
10 us. VDDL is at most 59.7 mV as EN first rises, which the bench requires to be below 0.1 V,
and still at least 1.561 V after the 10 us low. HOLD falls 301 us after EN rises and READY
rises at 751.1 us at most, 8.9% after the slowest settling; VOUT is at most 0.2246% from
final at READY, and the TIA swings at most 0.3615 V from mid-rail after the hold. The trim
that the wakeup bench runs first uses the specification's default cell and is run once for both
ends of rs at a corner. The powerdown bench splits its current by block: wake_reset draws
0.015 nA of it at fast_hot, and the full split is in the datasheet. In power-down the
VMID pin feeds 0.338 nA and the VWE pin 0.0073 nA at fast_hot, and VOUT sits at 1.8 uV.

The four planted faults are each caught: multiplier_short_degeneration, the same short
degeneration in the multiplier's schematic and its drawing, fails function_typical;
control_no_miller fails stability_control, logic_hold_short fails logic_bench, and
commutator_no_deep_nwell fails LVS in the commutator's configuration.

Each drawn block has a configuration of its own (signoff/BLOCK.toml), with zero DRC errors in the
KLayout deck and Magic's full rules, an LVS match, and its row on the extracted netlist at every
corner, from the same run. The schematic's figure beside it is the worst of `signoff sim` of the
same bench with `--schematic` at each corner, on commit 98d0729 (bias, we_buffer and commutator on
45ba803, the multiplier with its lead capacitor on 2eaf3d3, tia_amp on 40f8fb2; their netlists are those of the run);
the area is the drawn bounding box.

| Block | Row | Limit | Extracted | Schematic | Where | Area |
|---|---|---|---|---|---|---|
| bias | start-up after EN, every line and VDDL within 1% | at most 20 us | 0.18152 us | 0.12228 us | slow_cold | 23,950 um2 |
| we_buffer | WE held at VWE, 5 and 30 uA | at most 5 mV | 1.9531 mV | 2.0922 mV | slow_cold | 15,341 um2 |
| commutator | D from VMID over two periods at 30 uA | at most 100 mV | 34.889 mV | 33.148 mV | slow_cold | 645 um2 |
| tia_amp | TIA loop margin with kit resistors and Cf, 5 and 30 uA | at least 55 deg | 67.21 deg | 68.31 deg | fast_hot | 3,855 um2 |
| gain_ladder | largest step between adjacent codes | at most 1.6 % | 1.5387 % | 1.5387 % | slow_cold | 18,340 um2 |
| multiplier | mean current at P over whole periods, TAP at VMID, M and MB from clock_gen, P at 0.5 V | at most 2 nA | 0.78154 nA | 0.601 nA | slow_cold | 19,928 um2 |
| integrator | op-amp loop closed by R3, Ra, C2 and Rz | at least 55 deg | 62.07 deg | 64.14 deg | fast_hot | 94,250 um2 |
| offset_dac | largest deviation of a code-to-code step at P from the mean step, 32 codes | at most 0.5 LSB | 0.00077912 LSB | 0.00077899 LSB | fast_hot | 7,619 um2 |

The rows differ in what the drawing can move. The multiplier's offset at P and the two loop
margins are transient and AC rows, which the drawn capacitance and coupling move: the first
multiplier drawing had three to eight times the schematic's offset until each clocked switch got a
gap from the next source (Design failures, section Layout). The offset DAC's step is DC, as are
we_hold and the ladder's step: the extraction adds capacitance only, so these rows confirm the
drawn sizes and junctions, and their matching is earned by construction (common centroid, dummies,
equal junctions), not shown by the row; 20 mismatch samples of the DAC's schematic at typical give
a step error of 0.033 to 0.101 LSB (signoff sim with --samples 20 on the two-device units, commit
ffb27af of the DAC's drawing). The commutator's layout fault is its p-well left off the deep
n-well, which the VSS substrate ring turns into a VMID-to-VSS short that LVS catches. The crossings
of the supply, temperature and sheet ranges are in the document Crossings.

### The back end, chopped and drawn

The multiplier's loads and output mirror are chopped at REF: chopper 1 swaps the quad's outputs
between the two load branches, chopper 2 swaps the cascoded load copies back ahead of their long
cascodes, and the mirror's halves swap diode and output roles on the same edges, so the loads' and
the mirror's offset and flicker leave at 100 kHz. The loads are then short (8/0.15 um, 16 units)
with 25 mV of degeneration. The multiplier, the integrator and the offset DAC are now drawn, so the
signal path is extracted from WE to VOUT. The left column is the CI run in a clean clone on d8a81c2,
with the back end from schematics; the right one is the CI run in a clean clone on commit dbf0c8e,
2026-12-25, unless another run is named.

| Figure | Back end from schematics | Back end drawn |
|---|---|---|
| Input-referred noise, .noise estimate at typical | 7.877 nA | 7.806 nA, against the goal of at most 10 nA |
| Multiplier area | 11,556 um2, device footprints x 2.13 | 19,928 um2 drawn, against at most 20,000 um2 |
| Macro area, drawn blocks and estimates | 0.306 mm2 | 0.251 mm2 |
| Gain at default codes over the corners | 34.522 to 45.158 mV/uA | 34.605 to 45.448 mV/uA |
| Gain at default codes over the crossings | 33.852 to 43.01 mV/uA (make crossings-run on 591ec59) | 33.967 to 43.261 mV/uA (make crossings-run in the same clone, which ended SIGNOFF PASS) |
| TIA swing at 30 uA: corners, crossings, after the hold | 0.37723, 0.39363 and 0.3798 V | 0.35945, 0.3748 and 0.3615 V, against the 0.38 V kept 5% inside the limit |
| Offset after trim: corners, mismatch samples | 42.372 and 64.038 nA | 56.893 and 61.134 nA |
| Trimmed gain codes, typical, slow_cold, fast_hot | 12, 3 and 24 | 12, 3 and 24 |
| Loads' lag tau_l, typical, slow_cold, fast_hot | 4.61, 4.18 and 5.37 ns | 1.88, 0.07 and 3.67 ns, against the plan's at most 5 ns |
| The model's eta, same corners | 0.94762, 0.93307 and 0.95816 | 0.95093, 0.93714 and 0.96047 |
| Active power at typical | 0.66677 mW | 0.66643 mW |
| Multiplier offset at P over 40 mismatch seeds, typical, schematic block (make multiplier-offset on 543b550) | 1.08 nA sigma against its 2 nA budget (25 nA at the input) | not rerun; the drawn block's systematic offset at P is in the block table |
| Ripple that the chopped offset adds at VOUT (same run) | 10.25 mV peak to peak a sigma, against the plan's under 2 mV | not rerun |

The string's units are 5.1% shorter in resistance and R3, Ra and the Vp divider's units 5.4%
longer than in the left column, so the gain holds and the TIA swings 5% less (Design failures,
section Channel). The offset after trim is set by the offset DAC's step, 105 nA at the input, so
it lies within about half a step of zero at the trim's 1.8 V and 27 C and then drifts with the
corner: fast_hot keeps OFFS = 16 and drifts to 56.893 nA, where the left column's run
took OFFS = 17.

The noise budget by contributor, from the noise bench's log, with each part placed where the
choppers put it:

| Contributor | White, nA rms | Flicker, nA rms | Where | Share of the power |
|---|---|---|---|---|
| Potentiostat control amplifier | 2.771 | 2.334 | baseband and odd harmonics | 21.5 % |
| WE cascode | 0.030 | 0.006 | baseband and odd harmonics | 0.0 % |
| WE buffer amplifier | 3.382 | 3.264 | baseband and odd harmonics | 36.3 % |
| Cell resistors | 1.539 | 0.000 | baseband and odd harmonics | 3.9 % |
| Commutator | 0.001 | 0.000 | baseband and odd harmonics | 0.0 % |
| TIA amplifier | 0.391 | 0.775 | odd harmonics | 1.2 % |
| Gain ladder | 0.226 | 0.000 | odd harmonics | 0.1 % |
| Multiplier pair and degeneration | 0.265 | 0.447 | chopped to odd harmonics | 0.4 % |
| Multiplier tails | 2.275 | 2.476 | chopped to odd harmonics | 18.6 % |
| Multiplier loads and copies | 1.606 | 0.847 | chopped to odd harmonics | 5.4 % |
| Multiplier mirror | 1.776 | 0.246 | chopped to odd harmonics and baseband | 5.3 % |
| Multiplier resistor units, unmatched | 0.592 | 0.000 | baseband | 0.6 % |
| Multiplier chopper 2 and cascodes | 0.003 | 0.002 | baseband and chopped to odd harmonics | 0.0 % |
| Integrator Ra | 0.001 | 0.000 | baseband | 0.0 % |
| Integrator resistor units, unmatched | 0.492 | 0.000 | baseband | 0.4 % |
| Integrator amplifier | 0.697 | 0.937 | baseband | 2.2 % |
| Offset DAC | 0.346 | 1.504 | baseband | 3.9 % |
| Clock generator | 0.000 | 0.000 | baseband | 0.0 % |
| Bias | 0.227 | 0.208 | every path | 0.2 % |
| Bench pins | 0.106 | 0.000 | every path | 0.0 % |

The WE buffer amplifier and the potentiostat control amplifier lead, with 36.3% and 21.5% of the
power; the multiplier tails come next with 18.6%. The extracted multiplier's and integrator's
resistor units carry the extraction's names, since the inner nodes of a chain carry none to match to
the schematic, so they stand in rows of their own and are placed at baseband, which for the
multiplier's chopped degeneration and loads is pessimistic. `make multiplier-headroom` on 591ec59,
on the schematic block, gives the TAP-side pair 80.8 mV of vds - vdsat at TAP = 1.26 V at slow_cold;
the quad and chopper 1 are lvt switches in triode, so their vds - vdsat is negative by design (down
to -142.7 mV) and their drops, 3.6 mV across the on quad and 10.8 mV across chopper 1, are what they
take from the pair's headroom: the design review's "none below 50 mV" holds for the pair. The pumped
terms 4 f C_x (V_1 - V_2) at TAP = VMID are 13.93 pA for chopper 2, whose capacitance was measured
before the copy cascodes and so is overstated, and 7.12 pA for the mirror swap, 21 pA at P or 0.26
nA at the input. The loads' lag is within the plan's 5 ns with the lead capacitor; the ripple above
stands in signoff/pending.

## Use

The channel is simulated with ngspice on the SKY130 kit under PDK_ROOT, drawn with Magic, and signed
off with `signoff`, a tool that the project needs and does not contain. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list,
signoff/pending, which the test command prints.

| Command | What it does |
|---|---|
| `make demo` | runs the function bench at the typical corner and prints the channel's transfer (VOUT at 5, 20 and 30 uA, gain, intercept, active power, TIA swing, ripple) |
| `make flow` | runs the wake sequencer through the stock OpenROAD flow on sky130hd, slow and fast corners with a 5% derate, into build/flow, whose reports the logic_flow bench reads |
| `make logic` | maps rtl/sequencer.sv on the kit's cells with Yosys and writes the gate-level SPICE that the macro benches run, build/logic/sequencer.spice |
| `make layout` | builds build/layout/BLOCK.gds of the eight drawn blocks from their scripts, and their extractions with parallel fingers merged |
| `make pictures` | remakes the layout pictures doc/layout_BLOCK.png from the built GDS |
| `make test` | runs the unit tests, builds the layout, the model, the logic and the flow, then `signoff run` whole on every configuration in signoff/ but crossings, then prints signoff/pending |
| `make model` | compiles the channel's Verilog-A model, model/concorr.va, to build/model/concorr.osdi with OpenVAF |
| `make linearity` | a sweep outside CI: the model at 26 currents from 5 to 30 uA at each corner, with its parameters from that corner's block simulations, recorded in the document Linearity on the model, failures too |
| `make datasheet BUILD=... RUN="..."` | installs numpy and matplotlib and remakes the datasheet's tables in doc/tables/ and its plots from a sign-off run's spec/values.csv and run folders |
| `make crossings BUILD=... RUN="..."` | remakes the tables of the document Crossings in doc/tables/ from signoff/crossings.toml and a sign-off run of it |
| `make multiplier-offset` | a block sweep outside CI: the chopped multiplier's mean current at P over 40 mismatch seeds at typical, against its 2 nA sigma budget (25 nA at the input), with the ripple that its chopped offset leaves at VOUT, and then at each corner without mismatch |
| `make multiplier-headroom` | a block sweep outside CI: TAP swept to 1.26 V at slow_cold with REF held in each phase, printing vds - vdsat of the pair and the quad, the drops of the on quad and of chopper 1, and the currents that chopper 2's and the mirror's swaps pump into P |
| `make crossings-run` | `signoff run` of signoff/crossings.toml: every channel row at the crossings of the supply, temperature and sheet ranges, outside CI as the specification runs them |

## CI time

The CI run in a clean clone on commit dbf0c8e, 2026-12-25, took 49 minutes of wall time and 257.4
CPU-minutes (user and system time of everything that `.ci/run` started, which it prints last) on an
8-core machine of this kind: over the 150 CPU-minutes allowed, and over the specification's aim of
30 minutes, so it stands in signoff/pending as ci_time. The table below is that run's. The CI run on
f5af4ee took 149.4 CPU-minutes and 29 minutes on the same benches less one loop bench; the rows'
worst figures in the runs on f5af4ee and dbf0c8e, but for the TIA's loops, differ by under 0.5%,
while the later machine took 1.4 to 2 times as long over each bench (trim_yield 13.51 minutes
against 8.32). The CI run in a clean clone on 2ba3b46, with the lock compared, ended SIGNOFF PASS
for every configuration in 297.9 CPU-minutes and 56 minutes, its longest runs 21.5 minutes of wakeup
and 12.76 of transfer. A 2-core machine at this speed, not tried, would need at least 129 minutes,
over CI's 120. The wakeup and transfer benches take 70% of the time and are the first to cut. Each
bench's minutes are the sum of its runs' wall times, taken from the run folders with every core
busy; ngspice runs one thread, so a run's wall time is about its CPU time, except where a wakeup run
waits for the other run's trim. Every time-out is at least three times the longest run of either CI
run.

| Configuration | Bench | Runs | Minutes | Longest run, minutes | Time-out, minutes |
|---|---|---|---|---|---|
| concorr | wakeup | 6 | 99.9 | 18.27 | 75 |
| concorr | transfer | 11 | 79.9 | 10.57 | 50 |
| concorr | model | 3 | 19.5 | 7.00 | 30 |
| concorr | function | 3 | 13.8 | 4.88 | 20 |
| concorr | trim_yield | 1 | 13.5 | 13.51 | 50 |
| concorr | powerdown | 3 | 7.3 | 2.51 | 15 |
| concorr | six loop benches | 45 | 4.3 | 0.31 | 5 |
| concorr | noise | 1 | 0.8 | 0.84 | 5 |
| concorr | logic_bench, logic_reset, logic_flow | 3 | 0.03 | 0.03 | 1 |
| eight drawn blocks | their row benches | 24 | 4.2 | 0.87 | 5 and 10 |

The three planted faults of concorr took 304 seconds of wall time after these benches.

The drawn blocks are simulated from Magic's extraction with each device's parallel fingers merged
into one device with m and mult equal to the finger count, so the mismatch draw is scaled to the
whole device as the schematics' mult does; layout/merge_fingers.py writes it from `make layout`,
and each configuration checks it against the schematic. Without it the same design took 227 CPU-
minutes (CI run on 04f4bc3), most of it on we_buffer's fingers. Before the rest of the back end was
drawn, one transfer and one wakeup run at slow_cold were timed with the multiplier extracted
against its schematic: 263.4 against 321.4 CPU-seconds for the transfer, whose trim took one step
fewer, and 1433.3 against 1410.2 for both wakeup runs (`/usr/bin/time` on the first drawing, commit
45ea9be, against a clean clone of 99a817b). The offset DAC's units are two-device stacks for the
same reason: eleven-device stacks added 56% to a channel run (Design failures, section Channel).
The crossings configuration runs outside CI with `make crossings-run`, as the specification runs
the crossings.

## Blocks

| Block | Design | VDD current at typical |
|---|---|---|
| bias | high-swing cascode references from IBIAS, 10 uA lines to every block, EN buffers, a 40/0.5 um pfet header with 20 pF in sixteen MIM units making VDDL; drawn | 40 uA, 30 uA of it in the lines to tia_amp, multiplier and offset_dac |
| we_buffer | PMOS-input symmetrical OTA, a 160/0.15 um pair on a 20 uA tail, with self-cascoded mirrors driving an 80/0.25 um nfet_01v8_lvt cascode from WE to D, 5 pF in four units on the cascode gate; drawn with an interdigitated pair | 48 uA |
| ctrl_amp | two-stage Miller op-amp with a 40/1 um PMOS pair at 0.25 V on a 20 uA tail, 4/8 um NMOS loads and an NMOS sink on CE, VRE from 13 equal units filtered by 39 pF in 25 um MIM units; a 5/1 um nfet on ENABLE at the divider's foot, with 20 of the 31 filter units to the foot so VRE steps to its level as the switch closes | 50 uA |
| commutator | three transmission gates (D to S, D to VMID, and the hold bypass) in isolated wells tied to VMID; drawn, p-well on deep n-well inside a VSS ring | none |
| tia_amp | NMOS-input folded cascode with a common-centroid lvt pair, and a folded-cascode two-stage unity-gain buffer; drawn | 135 uA |
| gain_ladder | 97 equal res_high_po units of 5.73 x 0.56 um, 104.5 ohm at typical, taps 65 + k units above S, 9.37 pF across the string, a five-level tree of transmission gates; drawn in three rows with dummies, p-well on deep n-well inside a VSS ring | none |
| multiplier | degenerated NMOS pair at VMID and TAP, an lvt NMOS quad on M and MB; chopper 1 swaps the quad's outputs between two short degenerated PMOS loads, chopper 2 swaps the cascoded load copies back ahead of their long lvt cascodes, and the NMOS output mirror's halves swap diode and output roles on the same edges, so the loads' and the mirror's offset and flicker leave at 100 kHz; 53 fF across the degeneration puts a zero on the loads' pole; drawn in four bands with the pair and quad in common centroid on deep n-well islands, the choppers mirrored about the signal's axis, M and MB on the far side of a supply shield and a 1.5 um gap after each clocked switch | 47 uA |
| integrator | PMOS-input two-stage op-amp at Vp = 5/9 VMID, R3 = Ra = 525 kohm, C2 = 120.7 pF in 72 MIM units with Rz = 830 ohm, the hold switch driven from the VDD domain through a NAND and a NOR with ENABLE; in power-down switches of ten 10/0.5 um units open the Vp divider's foot and Ra, and VOUT is clamped low; drawn with a common-centroid pair, R3 and Ra interleaved with dummies, and C2's array over the rows with its bottom plate on the low-impedance side | 46 uA |
| offset_dac | 8 nA units, each its own stack of two w=1.15 l=19 um pfets from BIAS_DAC_N, 2^k for bit k, steered to P or VMID by transmission gates, the bits reaching P through one gate on ENABLE, with a fixed 128 nA sink at P; drawn with the units in common centroid with dummies and equal junctions | 0.8 uA |
| clock_gen | on VDDL: REF receiver, the pin's one load, and one buffer driving every internal copy of REF; 2.0 ns of make-before-break overlap between PHI_S and PHI_M at fast_hot and 4.3 ns at slow_cold, M and MB within 61 ps of each other (a block deck written while designing and not kept), PARK, code complements | 0.2 uA |
| wake_reset | on VDD: holds RESET_B low while EN is low and, after EN rises, until VDDL is within a threshold of VDD, through a slow node squared by three inverters, but not at power-up with EN already high, so EN must be low while VDD rises; pulls READY low in reset and power-down; every device that is off in power-down is 0.5 um long | 0.43 nA once released, 54 nA at fast_hot, the leakage of the short threshold pfet |
| sequencer | on VDDL, clocked by REF: rtl/sequencer.sv, mapped by Yosys on the kit's sky130_fd_sc_hd cells; a synchroniser on RESET_B whose first stage takes REF's falling edge and second its rising edge, HOLD for 30 REF cycles, READY at 75 | below 1 uA, from VDDL |

The VDD currents of the analog blocks come from the powerdown bench's ammeters in a copy with
EN high and 20 uA, read at 100 us in the hold, at typical on commit 1df0d00 (a run made while
designing and not kept); those of clock_gen, wake_reset and the sequencer from block decks
written while designing and not kept.

No block has a second stable state. Every current is a copy of IBIAS, which the bench sinks from a
current source: the bias block's NMOS reference is a diode on it and its PMOS reference is fed by
an NMOS copy, and the TIA's high-swing cascode biases and the multiplier's cascode replicas are fed
from those lines. No loop biases itself, so no block can sit at zero current while IBIAS flows.
Starting from zero is shown twice: bias's start_up row raises EN from power-down with every line
clamped to its off rail, and the wakeup bench starts the whole channel from power-down at every
corner.

The macro, netlist/concorr.spice, is the readout core (netlist/readout.spice, every analog block)
with wake_reset and the sequencer beside it. The wakeup and powerdown benches run the whole macro,
with the gate-level sequencer acting. The benches that start settled (function, transfer, noise, the
model bench's transistor runs and the trim that the wakeup bench runs first) run the readout core
under a bench-level top, benches/settled.spice, which ties HOLD low as the sequencer leaves it once
READY is high: from an operating point with EN high the sequencer would sit in reset and keep C2
shorted.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one subcircuit a block, the readout core, readout.spice, and the macro, concorr.spice, which only wire them |
| benches/ | ngspice decks of the rows, the bench pins and the sensor cell |
| trim/ | the trim procedure and the command benches that use it (transfer, wakeup) |
| model/ | the Verilog-A model, the block simulations that give its parameters, and its benches (model, trim_yield, linearity) |
| rtl/ | the wake sequencer in SystemVerilog |
| logic/ | the gate-level netlist writer and the logic benches (logic_flow, logic_reset, logic_bench) |
| flow/ | the OpenROAD flow's configuration and constraints for the sequencer |
| measure/ | the channel's ngspice runs and the measurements of the decks: period means, lines, settling, loop gain, noise, the power-down split by block |
| tests/ | unit tests, with their inputs in tests/cases/, and the planted faults' patches in tests/faults/ |
| layout/ | one Magic script a drawn block, row.tcl with the row and track procedures that the drawn blocks share, render.py, which draws a block's GDS as a PNG, and merge_fingers.py, which merges an extraction's parallel fingers |
| doc/ | the datasheet with its tables, plots and their generator, the design review table, the design failures, the crossings, the linearity record and the layout pictures |
| signoff/ | the sign-off configurations (concorr, crossings and one a drawn block), the benches that concorr and crossings share in signoff/channel/, the locked limits and the pending list |
