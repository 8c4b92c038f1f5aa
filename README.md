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

## Results

From signoff's spec table of the CI run in a clean clone on commit 891c6ca, 2026-12-24, which ended
SIGNOFF OPEN. Every figure is from the transistor schematic with estimated wire loads. A row with a
limit shows its worst over the corners and mismatch samples, a reported row its typical value. The
rows not measured are on the pending list.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Gain from 5 and 20 uA, default codes, typical | at least 38, at most 42 mV/uA | 39.64 mV/uA | typical | met on the schematic |
| Gain from 5 and 20 uA, default codes, within reach of the gain trim | at least 32, at most 48 mV/uA | 34.16 mV/uA | fast_hot | met on the schematic |
| Gain error against 40 mV/uA after trim, 1.8 V, 27 C | at most 1 % | 0.5359 % | fast_hot | met on the schematic |
| Gain error after trim, mismatch runs | at most 1 % | 0.451 % | typical sample 7 | met on the schematic |
| Deviation from the best straight line, 5 to 30 uA, share of span | at most 1 % | 0.1038 % | slow_cold | met on the schematic |
| Input-referred offset after trim | at most 150 nA | 38.37 nA | fast_hot | met on the schematic |
| Input-referred offset after trim, mismatch runs | at most 150 nA | 79.29 nA | typical sample 3 | met on the schematic |
| Gain error before trim (reported) | no limit | 1.131 % | typical | measured on the schematic (stretch) |
| Input-referred offset before trim (reported) | no limit | 25.75 nA | typical | measured on the schematic (stretch) |
| Gain at the corner's supply and temperature against 1.8 V, 27 C, trimmed (reported) | no limit | 0.001066 % | typical | measured on the schematic (stretch) |
| Wake-up from a relaxed 40 nF cell to 0.5% of final at 30 uA | at most 1000 us | 547.5 us | slow_cold rs=2000 | met on the schematic |
| Supply current in power-down, bench pins excluded | at most 100 nA | 0.9733 nA | fast_hot | met on the schematic |
| Active power, sensor current excluded | at most 2 mW | 0.599 mW | typical | met on the schematic |
| Phase margin, potentiostat control loop | at least 55 deg | 85.04 deg | fast_hot cdl=1e-08 rs=2000 | met on the schematic |
| Phase margin, regulated-cascode loop | at least 55 deg | 76.3 deg | fast_hot cdl=1e-08 rs=2000 | met on the schematic |
| Phase margin, TIA loop | at least 55 deg | 64.67 deg | fast_hot cdl=1e-08 rs=500 | met on the schematic |
| Phase margin, the TIA's unity-gain output buffer | at least 55 deg | 66.59 deg | fast_hot | met on the schematic |
| Phase margin, integrator op-amp loop | at least 55 deg | 65.52 deg | fast_hot | met on the schematic |
| Input-referred noise over the integrator's noise bandwidth (.noise estimate) | at most 3 nA | 31.43 nA | typical | missed on the schematic (stretch) |
| Model against transistors at 5, 15 and 30 uA, share of span | at most 0.5 % |  |  | not measured |
| Seeds within 0.5% gain error after trim (model) | at least 95 % |  |  | not measured (stretch) |
| Self-checking logic bench around the model: failures | at most 0 |  |  | not measured |
| Outputs unknown after reset (Icarus) | at most 0 |  |  | not measured |
| Routing violations of the logic (stock OpenROAD flow) | at most 0 |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns |  |  | not measured |

## Use

The channel is simulated with ngspice on the SKY130 kit under PDK_ROOT, and signed off with
`signoff`, a tool that the project needs and does not contain. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list,
signoff/pending, which the test command prints.

| Command | What it does |
|---|---|
| `make demo` | runs the channel at the typical corner and prints its transfer (VOUT at 5, 20 and 30 uA, gain, intercept, active power) |
| `make test` | runs the unit tests of the trim procedure and the measurements, then `signoff run signoff/concorr.toml` whole, then prints signoff/pending |
| `make multiplier-offset` | a block sweep outside CI: the multiplier's unchopped mirror offset at P over 40 mismatch seeds at typical, against its 25 nA sigma budget |

`.ci/run` installs numpy, scipy and pytest from PyPI and calls `make test`. The whole of it took 15 minutes in that run.

## Blocks

| Block | Design | VDD current at typical, from block decks written while designing and not kept |
|---|---|---|
| bias | self-biased high-swing cascode reference from IBIAS, 10 uA lines to every block, EN buffers, a 40/0.5 um pfet header with 20 pF making VDDL | 40 uA, 30 uA of it in the lines to tia_amp, multiplier and offset_dac |
| we_buffer | PMOS-input symmetrical OTA driving an 80/0.25 um nfet_01v8_lvt cascode from WE to D, 0.8 pF on the cascode gate | 20 uA |
| ctrl_amp | two-stage Miller op-amp with a PMOS input at 0.25 V and an NMOS sink on CE, VRE from 13 equal units | 40 uA |
| commutator | three transmission gates (D to S, D to VMID, and the hold bypass) in isolated wells tied to VMID | none |
| tia_amp | NMOS-input folded cascode with a common-centroid lvt pair, and a folded-cascode two-stage unity-gain buffer | 134 uA |
| gain_ladder | 97 equal res_high_po units, taps 65 + k units above S, 9.37 pF across the string, a five-level tree of transmission gates | none |
| multiplier | degenerated NMOS pair at VMID and TAP, NMOS quad on M and MB, degenerated cascoded mirrors to P | 47 uA |
| integrator | PMOS-input two-stage op-amp at Vp = 5/9 VMID, R3 = Ra = 499 kohm, C2 = 120.7 pF with Rz = 830 ohm, the hold switch | 46 uA |
| offset_dac | 8 nA units of series pfet stacks from BIAS_DAC_N, steered to P or VMID, with a fixed 128 nA sink at P | 1 uA |
| clock_gen | on VDDL: REF receiver, about 3 ns of make-before-break overlap between PHI_S and PHI_M, M and MB, PARK, code complements | 0.2 uA |
| sequencer | not built; HOLD is tied inactive at the top | |

The sequencer, when built, must hold its reset from a circuit on VDD while EN is low and until
VDDL is valid, so that its counter never starts past the hold. It holds for 30 REF cycles and raises
READY after 75.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one subcircuit a block, and the top, concorr.spice, which only wires them |
| benches/ | ngspice decks of the rows, the bench pins and the sensor cell |
| trim/ | the trim procedure and the command benches that use it (transfer, wakeup) |
| measure/ | measurements of the decks: period means, lines, settling, loop gain, noise |
| tests/ | unit tests, with their inputs in tests/cases/ |
| layout/ | one Magic script a drawn block, and render.py, which draws a block's GDS as a PNG |
| doc/ | the design review table, the design failures and the layout pictures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
