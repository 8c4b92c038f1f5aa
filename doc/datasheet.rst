concorr datasheet
=================

.. include:: tables/run.rst

concorr is a duty-cycled readout channel for a three-electrode amperometric glucose sensor, a hard
macro on SKY130 for the analog front end of a wearable microcontroller. A potentiostat holds the
cell at 0.4 V. The working-electrode current of 5 to 30 uA is chopped by a 100 kHz reference,
converted by a TIA and correlated with the same reference in a Gilbert multiplier, so the TIA's
offset and flicker noise are moved to 100 kHz and filtered out. A lossy integrator gives

   VOUT = 0.1 V + 40 mV/uA x I,

that is 0.3 to 1.3 V over the range. A 5-bit gain ladder and a 5-bit offset DAC take out process
spread at production test. The channel wakes from power-down within 1 ms, so the microcontroller
can sleep between readings.

Block diagram
-------------

::

             VWE                          REF --> clock_gen --> PHI_S/PHI_M (make before break), M/MB
              |                                       |                 |
   WE --[we_buffer]--D--[commutator]--S--[tia_amp + gain_ladder]--TAP--[multiplier]--P--[integrator]--> VOUT
   RE --\   (regulated cascode)  |  \-- VMID         (string, 32 taps)      VMID --/      |
   CE <-[ctrl_amp] <- VRE = 5/13 VWE                                                [offset_dac]
         [bias] from IBIAS feeds every block; EN powers all down, floats WE, RE, CE and switches VDDL
         VDDL: clock_gen and the sequencer (HOLD, READY)

A regulated cascode (we_buffer) holds WE at VWE and passes the sensor current to D, and the control
amplifier (ctrl_amp) drives CE so that RE sits 0.4 V below WE. The commutator steers the current
into the TIA summing node S while REF is high (phase A) and into VMID while REF is low (phase B).
The gain ladder is the TIA's feedback string, so TAP rises by I x Rk above VMID in phase A only.
The multiplier draws Gm x (TAP - VMID) out of P in phase A and pushes it into P in phase B, so the
TIA offset, present in both phases, cancels at P. Inside the multiplier two more choppers on the
same edges swap the quad's outputs between the two load branches and back, and the output mirror's
halves swap roles, so the loads' and the mirror's offset and flicker leave at 100 kHz too. The
integrator's op-amp holds P at 5/9 VMID, and Ra = R3 from VMID to P sets the output at zero current
to VMID/9 from resistor ratios alone.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, -10 to 70 C
   * - IBIAS
     - input
     - 10 uA sunk into the macro; every bias current is a copy of it
   * - VMID
     - input
     - 0.9 V mid-rail reference; takes the sensor current in phase B and the wake-up inrush
   * - VWE
     - input
     - 0.65 V working-electrode potential
   * - REF
     - input
     - 100 kHz square reference, CMOS levels, edges of at most 1.5 ns; it clocks the sequencer; its
       duty cycle in use must be the one it had at trim (section Trim)
   * - EN
     - input
     - high: active; low: power-down. EN must be low while VDD rises. With EN high through a slow
       supply ramp the sequencer is not reset, and READY can rise before VOUT has settled.
   * - GAIN[4:0]
     - input
     - gain code, binary; 12 is the design centre
   * - OFFS[4:0]
     - input
     - offset code, offset binary; 16 is zero offset
   * - WE, RE, CE
     - analog
     - working, reference and counter electrode; floating in power-down
   * - VOUT
     - output
     - 0.3 to 1.3 V over 5 to 30 uA; its mean over one REF period is the reading
   * - READY
     - output
     - high once VOUT is within 0.5% of its final value; low in reset and in power-down

Operation
---------

Reading
   VOUT carries a ripple at the reference frequency, because the half-wave commutator feeds the
   integrator in phase A only. The reading is the mean of VOUT over one REF period, or over whole
   periods. Two samples half a period apart, synchronous with REF, average the ripple out. The
   ripple is given in the electrical characteristics.

Wake-up and READY
   EN high starts the bias, which settles within 20 us, and the header raises VDDL. A relaxed 40 nF
   double layer then takes 16 nC to reach 0.4 V. The sequencer, clocked by REF, asserts HOLD for
   the first 30 REF cycles: the commutator parks D on VMID through its bypass, so the inrush
   flows into VMID and never drives the TIA, and C2 is shorted so that the integrator sits at
   its reference. After the hold VOUT settles with the integrator's time constant, and READY
   rises at the 75th REF cycle, after the slowest settling over the corners and cells (8.9%
   later in the sign-off run) and before 1 ms (figure 2). A leaf block on VDD, wake_reset, holds
   the sequencer's reset while EN is low and, after EN rises, until VDDL is within a threshold
   of VDD, so that its counter never starts past the hold, and pulls READY low. It does not
   reset the sequencer at power-up with EN already high, since the header then keeps VDDL close
   to VDD as VDD rises (pin EN). Cycles are counted from the first REF rising edge after the
   reset is released while REF is high, one edge later if it is released while REF is low, since
   the synchroniser's first stage takes REF's falling edge; REF must run through the wait, since
   the count stops with it. Thirty cycles is the shortest hold tried after which the TIA swings
   no further than when settled, at slow_cold with rs = 2 kohm; twenty let the inrush take it
   past 0.4 V (Design failures, section Sequencer).

Power-down
   EN low pulls every bias line to its off rail, turns the cascode gate and the ctrl_amp output
   devices off, switches VDDL off at the header and pulls READY low. WE, RE and CE float, so the
   cell relaxes, and each wake-up starts from a relaxed cell. Every input driven from VDDL is
   clamped to its off level inside its block. With REF running, VDDL stays discharged and the REF
   pin meets gates only. wake_reset, the one block left powered, is built of 0.5 um devices
   wherever a device is off. The powerdown bench splits the supply current by block with an
   ammeter in each block's supply, in a copy of the macro's levels that it writes at run time; the
   header's share is what it feeds VDDL, where clock_gen and the sequencer take it. VMID and VWE,
   which the microcontroller holds up, feed no path: long nfets on ENABLE open the foot of the
   integrator's Vp divider, Ra and ctrl_amp's VRE divider, the hold switch is driven from VDD with
   ENABLE, the offset DAC's bits reach P through one gate on ENABLE, and VOUT is clamped low.

   .. include:: tables/powerdown.rst

Trim
----

The gain and the offset are trimmed once at production test, at 1.8 V and 27 C, and the codes are
then held over supply and temperature. The commutator feeds the TIA in phase A only, so the gain is
proportional to REF's duty cycle, and REF must keep in use the duty cycle that it had at trim: by
that proportion, half a percentage point of duty away from 50% moves the gain by 1%. The trim
measures the period-mean VOUT at 5 and 30 uA and takes the line through the two points:

1. Capture both points at the default codes, GAIN = 12 and OFFS = 16.
2. Predict both codes from that line. The ladder tap at code k is 8.1 kohm x (0.84 + 0.013 k), so
   the gain moves by about 1.3% a step. Each OFFS step adds 8 nA into P, which lowers VOUT by 4.2 mV,
   0.1 uA referred to the input.
3. Capture both points at the predicted codes. Where a code's ideal value lies more than 0.3 of a
   step from the code, capture the neighbour as well and keep the one nearer the target.
4. A code at 0 or 31 is flagged as the end of its range.

The gain and offset rows are end-point figures, from the same two points. The codes that the trim
picked in the sign-off run:

.. include:: tables/trim_codes.rst

Electrical characteristics
--------------------------

Each row is held at the three corners of the table below, and the mismatch rows in eight
fixed-seed mismatch samples at typical. Min and max are over the corners, samples and cell
conditions of the row; typ is the figure at the typical corner, or the median of its runs where it
has several. A lone figure stands in the column of its limit. The cell is the Randles model of the
specification with a solution resistance rs of 0.5 to 2 kohm and a double layer cdl of 10 to
40 nF. Where a row names neither, the cell has rs = 1 kohm and cdl = 20 nF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -10 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 70 C
     - low

The netlist column says where a figure comes from. Every drawn block, which is all but ctrl_amp,
clock_gen and wake_reset, is simulated from its extracted layout (capacitance only) and the others
from their schematics with estimated wire loads; a channel figure names the blocks that its runs
simulated from schematics. The top-level wiring is an estimate until the macro is drawn. A model
figure is marked model.

.. include:: tables/characteristics.rst

Transfer
   Figure 1 shows the period-mean VOUT at six currents at each corner with the codes that the
   trim picked at 1.8 V and 27 C, and its distance from the ideal line.

   .. figure:: transfer.png

      Figure 1. Transfer after trim, from the transfer bench's captures of |run|.

Wake-up
   .. figure:: wakeup.png

      Figure 2. Wake-up at 30 uA from a relaxed 40 nF cell, with HOLD and READY, from the wakeup
      bench's records of |run|.

Noise
   ngspice has no periodic noise analysis, so the noise figure is an estimate from .noise, made in
   both phases of REF. Each device's noise is placed where the choppers put it: the front end's
   (the potentiostat with the cell) at baseband and at the odd harmonics of 100 kHz that the
   commutator folds down; the TIA, the string, the multiplier's pair and quad, and its loads and
   output mirror, which two choppers and the mirror's swapped halves carry, at 100 kHz folded by
   the square wave; the multiplier's tails and the integrator at baseband over the channel's
   transimpedance. Each is integrated over the integrator's noise bandwidth, 1/(4 tau). Noise at
   VOUT in phase B counts the TIA's baseband noise once more, so the estimate is high. By path:

   .. include:: tables/noise.rst

   By contributor, with the white and flicker parts of each:

   .. include:: tables/noise_budget.rst

   The WE buffer and the potentiostat's control amplifier, which reach WE through the cell, lead.

Power
   The active power is the VDD power less the sensor's share, at 20 uA. The power-down current
   excludes the bench pins (IBIAS, VMID, VWE and the cell).

Stability
   Each feedback loop is broken by Tian's probe at its own force and sense pins. The control,
   cascode and TIA loops are held at both ends of rs and cdl. The TIA's output buffer is held twice:
   on its own, with the TIA loop closed for DC only, and in the channel, broken only between OUT and
   FB with the TIA loop closed through the ladder, in both REF phases at 5 and 30 uA. There the TIA
   loop holds the buffer's loop gain below 1 at low frequency, so its margin is read at the last
   downward unity crossing. Figure 3 shows each loop at its least margin.

   .. figure:: loop_gains.png

      Figure 3. Loop gains, from the loop benches' records of |run|.

Model
   The Verilog-A model of the channel (OpenVAF, continuous time only) takes its gain, offset,
   nonlinearity and wake-up time constant from block simulations made at the same corner. The
   correlator keeps eta = 1 - 4 (tau_f + tau_l) / T of the settled TAP: tau_f, the TIA's lag, comes
   from a transient of tia_amp, gain_ladder and commutator under clock_gen's phases, and tau_l, the
   multiplier loads' lag at each chopper edge, from a transient of the multiplier under clock_gen's
   M and MB against its static sweep. The blocks take their bias lines from the bias block. The
   model is held to the transistors at 5, 15 and 30 uA, each at the codes that the model predicts
   for 40 mV/uA; its agreement is in the table. No parameter is fitted to the channel's own
   transient. The model at 26 currents from 5 to 30 uA at each corner is recorded in the
   linearity record, made by `make linearity`.

Trim yield
   The trim procedure above also runs on the model, across seeded mismatch draws whose sigmas come
   from the ladder, multiplier, integrator and offset DAC decks of the model bench, run over 20
   mismatch seeds at typical. 200 draws are trimmed. The ladder's 1.3% step leaves up to 0.65%
   after trim, so the share within 0.5% stays near three in four whichever code the trim picks.
   The bench prints the share's 95% Clopper-Pearson interval over the draws beside it.

Sequencer
   The sequencer is synthesisable SystemVerilog, mapped by Yosys on the kit's sky130_fd_sc_hd
   cells and run as transistors in the wakeup and powerdown benches. The stock OpenROAD flow places
   and routes it with the kit's slow and fast Liberty and a 5% derate, with REF's edges at the pin
   constrained to 1 ns. An Icarus test applies reset with every input unknown and then known, and a
   self-checking bench runs it with the Verilog-A channel through wake-ups from power-down, EN
   dropping during the hold and during the wait, and REF stopping.

Rows not met
------------

.. include:: tables/not_met.rst

The noise and trim yield rows are stretch rows and gate nothing. With the back end chopped, the
WE buffer and the control amplifier lead the noise budget; their flicker through the cell is
still to be designed down. The trim yield needs a finer gain step than the 5-bit ladder gives,
about 1.05%, that is a sixth gain bit.

Area
----

The drawn blocks' areas come from their own sign-off configurations. The other blocks are
estimated from their schematics: the footprint of each kit device with its contacts, times the
median ratio of drawn area to footprint over the drawn blocks. The integrator's 120.7 pF C2 and the
control amplifier's 39 pF on VRE dominate; the multiplier's loads, chopped, are short.

.. include:: tables/areas.rst

The sequencer's area is the routed die of the flow, at 30% core utilisation.

Layout pictures of the drawn blocks are in doc/layout_BLOCK.png.

Generated parts
---------------

The tables under doc/tables/ and the plots transfer.png, wakeup.png and loop_gains.png are made
from a sign-off run's folder by

::

   make datasheet BUILD=build/signoff RUN="the sign-off run on commit ..."

which reads concorr/spec/values.csv and spec/table.md, the benches' run folders under
concorr/spec/, and each drawn block's report.json. A missing or unreadable file, column or figure
stops it. The plots need matplotlib.
