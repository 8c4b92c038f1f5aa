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
| `make demo` | installs numpy, draws the five blocks into build/layout and runs the channel at the typical corner; 79 s in a clean clone of commit c512aaf with an empty HOME and no numpy installed |
| `bash .ci/run` | installs numpy and pytest and runs the tests, `make test` |

The specification names numpy and scipy for the trim procedure. The trim and every measurement
need numpy alone, so scipy is not installed.

## Results

From signoff's spec tables of the CI run in a clean clone on commit 3f2b993, 2026-12-24, which ended
SIGNOFF PASS for every configuration; the two stretch rows missed gate nothing and stand in
signoff/pending. The five drawn blocks (bias, we_buffer, commutator, tia_amp, gain_ladder) are
simulated from their extracted layouts, capacitance only, and the other blocks from their
schematics with estimated wire loads, so a channel row is partly extracted; a row whose bench holds
drawn blocks alone is extracted. The sequencer runs as its gate-level netlist on the kit's cells. A
row with a limit shows its worst over the corners and mismatch samples, a reported row its typical
value. The last three rows are the project's own, with limits tighter than the specification's.

| Row | Limit | Result | Where | Netlist | Status |
|---|---|---|---|---|---|
| Gain from 5 and 20 uA, default codes, typical | 38 to 42 mV/uA | 39.644 mV/uA | typical | partly extracted | met |
| Gain from 5 and 20 uA, default codes, within reach of the gain trim | 32 to 48 mV/uA | 34.175 mV/uA | fast_hot | partly extracted | met |
| TIA output swing from mid-rail at 30 uA | at most 0.4 V | 0.37812 V | slow_cold | partly extracted | met |
| Gain error against 40 mV/uA after trim, 1.8 V, 27 C | at most 1 % | 0.53396 % | fast_hot | partly extracted | met |
| Gain error after trim, mismatch runs | at most 1 % | 0.61315 % | typical sample 1 | partly extracted | met |
| Deviation from the best straight line, 5 to 30 uA, share of span | at most 1 % | 0.10395 % | slow_cold | partly extracted | met |
| Input-referred offset after trim | at most 150 nA | 39.207 nA | fast_hot | partly extracted | met |
| Input-referred offset after trim, mismatch runs | at most 150 nA | 66.674 nA | typical sample 6 | partly extracted | met |
| Gain error before trim (reported) | none | 1.1368 % | typical | partly extracted | reported |
| Input-referred offset before trim (reported) | none | 27.636 nA | typical | partly extracted | reported |
| Gain drift at the corner's supply and temperature, trimmed (reported) | none | -0.5626 to 0.23115 % | slow_cold, fast_hot | partly extracted | reported |
| Wake-up from a relaxed 40 nF cell to 0.5% of final at 30 uA, with the hold | at most 1000 us | 647.5 us | slow_cold rs=500 | partly extracted | met |
| Supply current in power-down, bench pins excluded | at most 100 nA | 0.89098 nA | fast_hot | partly extracted | met |
| Active power, sensor current excluded | at most 2 mW | 0.59893 mW | typical | partly extracted | met |
| Phase margin, potentiostat control loop | at least 55 deg | 86.21 deg | fast_hot cdl=10 nF rs=2000 | partly extracted | met |
| Phase margin, regulated-cascode loop | at least 55 deg | 66.24 deg | fast_hot cdl=10 nF rs=2000 | partly extracted | met |
| Phase margin, TIA loop | at least 55 deg | 64.95 deg | fast_hot cdl=10 nF rs=2000 | partly extracted | met |
| Phase margin, the TIA's unity-gain output buffer | at least 55 deg | 68.15 deg | fast_hot | extracted | met |
| Phase margin, integrator op-amp loop | at least 55 deg | 65.52 deg | fast_hot | schematic | met |
| Input-referred noise over the integrator's noise bandwidth (.noise estimate) | at most 3 nA | 26.78 nA | typical | partly extracted | missed (stretch) |
| Model against transistors at 5, 15 and 30 uA, share of span | at most 0.5 % | 0.43333 % | slow_cold | model against partly extracted | met |
| Seeds within 0.5% gain error after trim (model) | at least 95 % | 79 % | typical | model | missed (stretch) |
| Self-checking logic bench around the model: failures | 0 | 0 | once | sequencer RTL in Icarus, channel model | met |
| Outputs unknown after reset (Icarus) | 0 | 0 | once | sequencer RTL | met |
| Routing violations of the logic (stock OpenROAD flow) | 0 | 0 | slow and fast Liberty | routed | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 7997.3 ns | slow and fast Liberty | routed | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.092593 ns | slow and fast Liberty | routed | met |
| Supply current in power-down, within the 5 nA budget | at most 5 nA | 0.89098 nA | fast_hot | partly extracted | met |
| VDDL's mean in power-down, REF running | at most 0.1 V | 0.059788 V | typical | partly extracted | met |
| REF pin's mean current in power-down, over whole periods | at most 10 nA | 0.016548 nA | fast_hot | partly extracted | met |

The wakeup bench wakes the macro twice, from a discharged VDDL and again after EN has been low for
10 us. VDDL is at most 59.7 mV as EN first rises, which the bench requires to be below 0.1 V, and
still at least 1.589 V after the 10 us low. HOLD falls 291 us after EN rises and READY rises at
741.1 us at most, at least 10% after the slowest settling; VOUT is at most 0.1392% from final at
READY. The powerdown bench splits its current by block: wake_reset draws 0.015 nA of it at
fast_hot, and the full split is in the datasheet.

The four planted faults are each caught: multiplier_short_degeneration fails function_typical,
control_no_miller fails stability_control, logic_hold_short fails logic_bench, and
commutator_no_deep_nwell fails LVS in the commutator's configuration.

Each drawn block has a configuration of its own (signoff/BLOCK.toml), with zero DRC errors in the
KLayout deck and Magic's full rules, an LVS match, and its row on the extracted netlist at every
corner, from the same run:

| Block | Row | Limit | Result | Where | Area |
|---|---|---|---|---|---|
| bias | start-up after EN, every line and VDDL within 1% | at most 20 us | 0.18152 us | slow_cold | 23950 um2 |
| we_buffer | WE held at VWE, 5 and 30 uA | at most 5 mV | 1.9531 mV | slow_cold | 4822 um2 |
| commutator | D from VMID over two periods at 30 uA | at most 100 mV | 34.889 mV | slow_cold | 645 um2 |
| tia_amp | TIA loop margin with kit resistors and Cf, 5 and 30 uA | at least 55 deg | 65.81 deg | fast_hot | 3855 um2 |
| gain_ladder | largest step between adjacent codes | at most 1.6 % | 1.5386 % | fast_hot | 18340 um2 |

The commutator's layout fault is its p-well left off the deep n-well, which the VSS substrate ring
turns into a VMID-to-VSS short that LVS catches. The crossings of the supply, temperature and sheet
ranges are in the document Crossings.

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
| `make layout` | builds build/layout/BLOCK.gds of the five drawn blocks from their scripts |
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

The CI run on commit 3f2b993 took 23 minutes of wall time and 146.4 CPU-minutes (user and system
time of everything that `.ci/run` started, which it prints last) on an 8-core machine of this kind,
against the 150 CPU-minutes allowed; the run on b8d34a1, the same but for the wakeup record's 250 ns
step and the model and trim_yield time-outs, took 24 minutes and 148.1 CPU-minutes, and the run on
a26849c, which changes only documents and the datasheet target, took 23 minutes and 141.7 CPU-
minutes with every figure, table and plot the same. Earlier landings of much the same benches took
81 to 145 CPU-minutes: one function bench at typical took 77 s at one time of day and 131 s at
another, alone and with seven copies beside it alike (runs made while designing and not kept), so
the spread is the machine's speed, not the parallel runs. The margin to 150 is thin. A 2-core
machine, which was not tried, would need about 75 minutes, within CI's 120. Each bench's time below
is the sum over its runs in the run on 3f2b993, and its longest run the longest in either run,
measured with every core busy; ngspice runs one thread, so a run's wall time is its CPU time, except
trim_yield, which runs two ngspice sessions at once and may take up to twice its wall time. Both
come from the run folders. Every time-out is at least three times the longest run. The sequencer's
flow runs in `make flow` before sign-off, in about one CPU-minute.

| Configuration | Bench | Runs | Minutes | Longest run, minutes | Time-out, minutes |
|---|---|---|---|---|---|
| concorr | wakeup | 6 | 56.3 | 11.34 | 40 |
| concorr | transfer | 11 | 44.3 | 5.72 | 25 |
| concorr | model | 3 | 6.8 | 3.51 | 15 |
| concorr | function | 3 | 5.2 | 1.92 | 10 |
| concorr | powerdown | 3 | 3.9 | 1.52 | 10 |
| concorr | trim_yield | 1 | 3.8 | 3.80 | 15 |
| concorr | five loop benches | 42 | 3.3 | 0.30 | 5 |
| concorr | noise | 1 | 0.3 | 0.27 | 5 |
| concorr | logic_bench, logic_reset, logic_flow | 3 | 0.02 | 0.02 | 1 |
| crossings | function | 3 | 5.5 | 1.93 | 10 |
| crossings | powerdown | 3 | 4.3 | 1.49 | 10 |
| crossings | five loop benches | 42 | 3.6 | 0.31 | 5 |
| five drawn blocks | their row benches | 15 | 1.3 | 0.26 | 5 |

The transfer bench trims at 1.8 V and 27 C and then holds the codes, at each corner for six
currents and in each mismatch sample for the end points at 1.62 V, -10 C and 1.98 V, 70 C.
Transients run on KLU with reltol 2e-3, which moved the period mean of a 300 us, 30 uA transient at
typical by 0.11 mV and took its CPU time from 37 to 21 s, in a deck run both ways while designing
and not kept. The wakeup record steps by 500 ns: at slow_cold with rs = 0.5 kohm and fast_hot with
rs = 2 kohm it gave the same wake_us, ready_us and error at READY to four digits as the 250 ns step
of the CI run on b8d34a1, in runs made while designing and not kept, with the TIA swing after the
hold 2 mV lower because its samples can miss an edge's peak. Each capture starts VOUT at its
predicted value and P where the latest captures at that current settled, is held for tau times the
log of its start error over 0.5 mV (0.05% of span), and is judged from two period means 40 us
apart; a capture still more than 0.5 mV from its final value is run once more from its
extrapolated final value, and fails the bench if it is still outside. In the run on 3f2b993 three
of the 140 captures of transfer and of the wakeup bench's trim were run again. The wakeup bench
runs the same trim before its 2.03 ms record of two wake-ups.

## Blocks

| Block | Design | VDD current at typical |
|---|---|---|
| bias | high-swing cascode references from IBIAS, 10 uA lines to every block, EN buffers, a 40/0.5 um pfet header with 20 pF in sixteen MIM units making VDDL; drawn | 40 uA, 30 uA of it in the lines to tia_amp, multiplier and offset_dac |
| we_buffer | PMOS-input symmetrical OTA, a 160/0.15 um pair on a 20 uA tail, with self-cascoded mirrors driving an 80/0.25 um nfet_01v8_lvt cascode from WE to D, 5 pF in four units on the cascode gate; drawn with an interdigitated pair | 48 uA |
| ctrl_amp | two-stage Miller op-amp with a 40/1 um PMOS pair at 0.25 V on a 20 uA tail, 4/8 um NMOS loads and an NMOS sink on CE, VRE from 13 equal units filtered by 39 pF | 50 uA |
| commutator | three transmission gates (D to S, D to VMID, and the hold bypass) in isolated wells tied to VMID; drawn, p-well on deep n-well inside a VSS ring | none |
| tia_amp | NMOS-input folded cascode with a common-centroid lvt pair, and a folded-cascode two-stage unity-gain buffer; drawn | 135 uA |
| gain_ladder | 97 equal res_high_po units, taps 65 + k units above S, 9.37 pF across the string, a five-level tree of transmission gates; drawn in three rows with dummies, p-well on deep n-well inside a VSS ring | none |
| multiplier | degenerated NMOS pair at VMID and TAP, an lvt NMOS quad on M and MB; chopper 1 swaps the quad's outputs between two short degenerated PMOS loads, chopper 2 swaps the load copies back ahead of their long cascodes, and the NMOS output mirror's halves swap diode and output roles on the same edges, so the loads' and the mirror's offset and flicker leave at 100 kHz | 47 uA |
| integrator | PMOS-input two-stage op-amp at Vp = 5/9 VMID, R3 = Ra = 499 kohm, C2 = 120.7 pF with Rz = 830 ohm, the hold switch | 46 uA |
| offset_dac | 8 nA units of series pfet stacks from BIAS_DAC_N, steered to P or VMID, with a fixed 128 nA sink at P | 0.8 uA |
| clock_gen | on VDDL: REF receiver, the pin's one load, and one buffer driving every internal copy of REF; 2.0 ns of make-before-break overlap between PHI_S and PHI_M at fast_hot and 4.3 ns at slow_cold, M and MB within 61 ps of each other (a block deck written while designing and not kept), PARK, code complements | 0.2 uA |
| wake_reset | on VDD: holds RESET_B low while EN is low and until VDDL is within a threshold of VDD, through a slow node squared by three inverters; pulls READY low in reset and power-down; every device that is off in power-down is 0.5 um long | 0.43 nA once released, 54 nA at fast_hot, the leakage of the short threshold pfet |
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
| layout/ | one Magic script a drawn block, row.tcl with the row and track procedures that bias and we_buffer share, and render.py, which draws a block's GDS as a PNG |
| doc/ | the datasheet with its tables, plots and their generator, the design review table, the design failures, the crossings, the linearity record and the layout pictures |
| signoff/ | the sign-off configurations (concorr, crossings and one a drawn block), the benches that concorr and crossings share in signoff/channel/, the locked limits and the pending list |
