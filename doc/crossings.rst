Crossings
=========

The specification's supply, temperature and sheet ranges allow corners beyond the three of the
locked configuration, where transistors and passives or supply and temperature pull against each
other. signoff/crossings.toml runs the channel's short benches (function, powerdown and the five
loop benches) at those crossings, with each row at the limit of the locked row of the same figure.
Slow and cold is the locked slow_cold corner already. Active power and the typical gain row hold
at the typical corner only, so they are not judged here.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 70 C
     - low
   * - slow_passives_low
     - ss
     - 1.62 V
     - -10 C
     - low
   * - fast_passives_high
     - ff
     - 1.98 V
     - 70 C
     - high

The figures come from the CI run in a clean clone on commit 0bfbd4b, with the five drawn blocks
extracted and the others as schematics. Every row was met, so no block needed mending.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Best
   * - Gain from 5 and 20 uA, default codes
     - 32 to 48 mV/uA
     - 33.414 mV/uA
     - slow_passives_low
     - 45.373 mV/uA
   * - TIA output swing from mid-rail at 30 uA
     - at most 0.4 V
     - 0.39366 V
     - fast_passives_high
     - 0.29512 V
   * - Supply current in power-down
     - at most 100 nA
     - 1.2697 nA
     - fast_passives_high
     - 0.64438 nA
   * - Phase margin, potentiostat control loop
     - at least 55 deg
     - 82.3 deg
     - slow_passives_low, cdl 10 nF, rs 2 kohm
     - 106.42 deg
   * - Phase margin, regulated-cascode loop
     - at least 55 deg
     - 60.42 deg
     - slow_passives_low, cdl 10 nF, rs 2 kohm
     - 86.94 deg
   * - Phase margin, TIA loop
     - at least 55 deg
     - 63.17 deg
     - fast_hot_low_supply, cdl 10 nF, rs 2 kohm
     - 65.56 deg
   * - Phase margin, the TIA's output buffer
     - at least 55 deg
     - 58.21 deg
     - fast_hot_low_supply
     - 69.35 deg
   * - Phase margin, integrator op-amp loop
     - at least 55 deg
     - 65.39 deg
     - fast_hot_low_supply
     - 74.18 deg

The TIA swing is the thinnest margin. At fast_passives_high the whole string sits at high sheet
resistance, so the plateau at 30 uA is 0.367 V in the same run's capture, and the fast TIA adds
26 mV at the edge where REF falls; the locked slow_cold corner gives 0.380 V. The regulated-cascode
loop comes next: the self-cascoded mirrors of the repaired we_buffer OTA add capacitance inside
that loop, and its locked-corner margin went from 76.3 degrees (CI run on commit 891c6ca) to
66.24 degrees.
