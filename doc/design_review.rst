Design review table
===================

This table carries each finding of the architecture's design review into the project, with the case that
fails, how serious it is, what the design does about it, and the test, run or pending row that covers it.
Rows C1 to C3 are the cases of the second review of the plan. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R0
     - A Wilson mirror stacks two pfet gate-source voltages and a saturation voltage, about 2.6 V at ss,
       -40 °C, far above the 1.62 V supply.
     - serious
     - No Wilson mirror. Every copy of the reference is a low-voltage cascode: a pfet source under a
       pfet cascode gated from vbc, and nfets held by a VSS-referred nfet cascode gated from vcn.
     - ``tests/test_saturation.py`` (``make saturation``), table in ``doc/saturation.rst``
   * - R1
     - The converter's drain follows VDD under the pfet diode, and its output resistance alone moves the
       reference current by the whole pushing budget.
     - serious
     - The converter MNV is held by the nfet cascode MNC, whose gate vcn comes from the long-channel
       diode MNN fed by a mirror of vbp. VCTRL stays at 0.75 V. MNV keeps 107 mV of saturation margin
       at ss, -40 °C, 1.62 V, and the reference current moves by 0.33 %/V or less at both headroom
       corners.
     - saturation table (half-range slopes of the reference); pushing row in sign-off
   * - R2
     - The vbc branch has no headroom for a sink gated by VCTRL, so the stage source leaves saturation
       at 1.62 V.
     - serious
     - The vbc sink MNK is mirrored from the low-density diode MNS (8/2 µm). The stage source MPS keeps
       89 mV of margin and MNK 174 mV at ss, -40 °C, 1.62 V. A start-up switch MSC also pulls vbc down
       while the bias is off, because the vbc node otherwise follows VDD up during the ramp and its
       small sink takes over 200 ns to pull it back.
     - saturation table; startup row at every corner
   * - R3
     - In steady oscillation the loop gain is marginal, so a pole predictor cannot tell the settled
       frequency and cannot see a swapped start-up formula.
     - serious
     - Not built yet: the pole and reference-ring modules come with the tool.
     - ``rimos:tool:reference_ring``, ``rimos:fault:predictor_razavi``
   * - R4
     - Drawn width ratios misstate the strength ratio of narrow nfets.
     - serious
     - The discharge device MD is six fingers at the clamp's own width and length (0.84/0.15 µm). Every
       pfet mirror of the reference (MPS, MPN, MPM, MRP) uses the reference's 2 µm finger width.
     - sizing file; the device-table test comes with the tool (``rimos:tool:sizing``)
   * - R5
     - A minimum clamp at k = 4 sticks in a mismatch sample at -40 °C.
     - serious
     - k is 6 with a 0.84/0.15 µm clamp. The mismatch rows still miss on the schematic, but the failing
       samples oscillate: one output stays short of full swing (see C2 and the note below).
     - ``startup_mc`` and ``startup_mc_cold`` rows, listed as unmet in ``signoff/pending``
   * - R6
     - At a 0.7 V clamp level a 200 MHz stage needs about 23 µA, which breaks the current budget.
     - serious
     - The clamp level is taken as simulated (0.79 V at tt, 0.83 V at ss, -40 °C). The stage runs at
       6.9 µA at tt, and the supply current is judged at 1.98 V at every corner.
     - ``supply_current`` row
   * - R7
     - Loop-wire capacitance that the sizing never sees pulls the extracted frequency 15 to 35 % low.
     - serious
     - The block is sized with margin on the schematic (225 MHz at tt) and the frequency is judged on
       the extracted netlist. The wire model in the sizing comes with the tool.
     - ``freq_typ`` row on the extracted netlist; ``rimos:tool:sizing``
   * - R8
     - Sign-off of both kits, the faults and the study overrun the 60-minute CI limit.
     - moderate
     - CI runs the tests and one whole sign-off of ring3_sky130, and prints its minutes. The own
       start-up and tuning checks run in ``make own``, not in CI.
     - ``.ci/run`` time
   * - R9
     - Planted faults can escape: a patch that breaks the push bench crashes instead of failing, and a
       dead ring prints a 100 ns window that meets max = 100.
     - serious
     - The startup bench leaves 280 ns after the ramp and prints that length for any output without a
       settled full-swing oscillation. Frequency is read on n1 at its own mid-level. The fault patches
       come with the parts they guard.
     - ``tests/test_measure.py``; the five ``rimos:fault:*`` rows
   * - R10
     - Fault and schematic items need keys on the locked pending list.
     - minor
     - The pending list is a narrowed copy of the locked one.
     - ``signoff lock`` inside ``signoff run``
   * - C1
     - With VDD up and VCTRL at 0 V the bias carries no current, and when VCTRL rises the nfet cascode
       gate vcn has no current to lift it, so the bias can stay off. A 1 ms ramp can end in the same
       state, while the 20 ns ramp of the startup row hides it.
     - serious
     - Start-up branch: MSP (a 0.42/8 µm pfet, always on) pulls node su high while vcn is low; su turns
       on MSK, which pulls vbp down and starts the reference, and MSC, which pulls vbc down. Once vcn
       is up, MSN pulls su low and both switches turn off.
     - own checks ``python3 -m rimos.startcheck`` (``make own``); startup row
   * - C2
     - A dead OUT2 or OUT3 passes every row when frequency and swing are read on n1 and OUT1 only.
     - serious
     - The startup bench takes t_osc_ns as the latest of the three outputs, each with its own periods
       and full swing (below 10 % and above 90 % of VDD), and the tran bench prints the smallest of the
       three swings and the worst of the three duty cycles.
     - ``tests/test_measure.py`` (dead OUT3 case); startup and mismatch rows
   * - C3
     - VCTRL has no stated range and no bench moves it.
     - moderate
     - The own tuning check sweeps VCTRL at every corner and at both supply limits and checks that the
       frequency rises by a stated step over a stated range.
     - ``python3 -m rimos.tuning`` (``make own``)

Mismatch misses
---------------

In the failing mismatch samples the ring runs, but one interface stage does not switch on every cycle.
The interface is an nfet with a cascode under a pfet mirror load. Its trip point must sit below the
clamp level of its loop node, and at the typical corner it sits only 60 to 130 mV below it, because the
load current is a fair part of the stage current and the nfet is in moderate inversion there. The
clamp's threshold mismatch moves the clamp level by about that much. A lighter load lowers the trip
point but leaves the restoring node too slow to reach full swing, and a cross-coupled level shifter fed
from two loop nodes did not latch, because adjacent loop nodes are high together for a sixth of a
period. This stays open in ``signoff/pending`` with its figure.
