Design review table
===================

This table carries each finding of the architecture's design review into the project, with the case that
fails, how serious it is, what the design does about it, and the test, run or pending row that covers it.
Rows C1 to C3 are the cases of the second review of the plan, and rows I1 to I7 those of its review
of the interface change. Figures name the run that made them. "The sign-off run" is ``signoff run
signoff/ring3_sky130.toml`` on the extracted netlist of the committed sizing and layout script, run on
2026-12-25 after the stage nfets went to 0.2 µm and the interface was resized (section Interface trip
margin). "The floorplan sign-off run" is the same command on the same day after the pair cell was
redrawn and the bias moved beside the pairs, with the sizing before the interface change. "The earlier
sign-off run" is the same command on the first layout, run on 2026-12-25 after the interface input MRN
went to three fingers. "The resized sign-off run" is the same command on 2026-12-25 after the bias,
stage cascode and interface were resized for the frequency row (section Frequency after extraction).
"The generated-sizing sign-off run" is the same command on 2026-12-26 on the block rebuilt from the
sizing that ``rimos size`` writes (sizing document). "The cycle sign-off run" is the same command later
that day on the committed block, after the interface load and cascode were resized (row H1) and the
start-up capacitor MSR was added (row S1). Rows H1 and S1 are cases found by the project's own benches
after the reviews.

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
       diode MNN fed by a mirror of vbp. VCTRL stays at 0.75 V. MNV keeps 90 mV of saturation margin
       at ss, -40 °C, 1.62 V, and the reference current moves by 0.83 %/V or less at both headroom
       corners (saturation table of the resized sizing).
     - saturation table (half-range slopes of the reference); pushing row in sign-off
   * - R2
     - The vbc branch has no headroom for a sink gated by VCTRL, so the stage source leaves saturation
       at 1.62 V.
     - serious
     - The vbc sink MNK is mirrored from the low-density diode MNS (8/2 µm). The stage source MPS keeps
       56 mV of margin and MNK 160 mV at ss, -40 °C, 1.62 V, with the vbc diode MPB at 0.84/4.5 µm and
       the stage cascode MPC at 1.5/0.35 µm fingers. A start-up switch MSC also pulls vbc down
       while the bias is off, because the vbc node otherwise follows VDD up during the ramp and its
       small sink takes over 200 ns to pull it back.
     - saturation table; startup row at every corner
   * - R3
     - In steady oscillation the loop gain is marginal, so a pole predictor cannot tell the settled
       frequency and cannot see a swapped start-up formula.
     - serious
     - The pole module gives the closed-loop poles of an N-stage ring, and ``rimos reference``
       reproduces the note's linear-transconductance ring: both simulated periods lie within 0.02 %
       of the pole formula's 7.255 ns (reference document). The phase-only formula, planted as the
       ``predictor_razavi`` fault, fails the pole and reference tests. ``rimos size`` predicts the
       settled frequency with the charge-time model, trimmed by one extracted run, and the block
       rebuilt from its sizing runs at 200.13 MHz against the 200.0 MHz predicted (the cycle sign-off
       run; 200.31 MHz in the generated-sizing sign-off run). The poles give the start-up frequency
       only (sizing document).
     - ``tests/test_poles.py``, ``tests/test_reference.py``, ``tests/test_sizing.py``;
       ``predictor_razavi`` fault
   * - R4
     - Drawn width ratios misstate the strength ratio of narrow nfets.
     - serious
     - The discharge device MD is six fingers at the clamp's own width and length (0.84/0.2 µm). Every
       pfet mirror of the reference (MPS, MPN, MPM, MRP) uses the reference's 2 µm finger width.
       ``rimos size`` reads device tables at the finger widths it draws, at the five corners.
     - sizing file; device tables at the finger widths in use, each compared at one point with a
       direct ngspice operating point (``tests/test_devices.py``); ``tests/test_sizing.py``
   * - R5
     - A minimum clamp at k = 4 sticks in a mismatch sample at -40 °C.
     - serious
     - k is 6. The clamp and the discharge fingers are 0.84/0.2 µm, because at 0.15 µm the clamp's
       threshold mismatch (24 mV sigma from the kit's coefficients) moved a stage's clamp level far
       enough to raise the next node's low level and to leave an output short of full swing (section
       Interface trip margin). The interface input MRN is six fingers of the same 0.84/0.2 µm. All 40
       samples meet the start-up row at tt (worst 48.5 ns) and at ss, -40 °C, 1.62 V (worst 75.3 ns),
       the resized sign-off run. ``rimos size`` picks that length from the kit's matching constants:
       0.15 µm keeps a 3-sigma loop-gain product of 9.8 (above 8), but its 3-sigma clamp offset
       against MD is 78.8 mV, over the sizing's 60 mV rule from the runs above, and 0.2 µm gives 58.3 mV
       and a product of 23.9 at least (sizing document). On the generated sizing the worst samples
       are 47.8 ns at tt and 83.8 ns at ss, -40 °C, 1.62 V (the generated-sizing sign-off run), and on
       the committed block 41.4 and 61.9 ns (the cycle sign-off run).
     - ``startup_mc`` and ``startup_mc_cold`` rows; trip-window table (``tests/test_tripwindow.py``)
   * - R6
     - At a 0.7 V clamp level a 200 MHz stage needs about 23 µA, which breaks the current budget.
     - serious
     - The clamp level is taken as simulated (0.82 V at tt, 0.85 V at ss, -40 °C, trip-window table).
       The stage runs at 11.8 µA at tt, and the supply current is judged at 1.98 V at every corner: at
       most 132.3 µA, at ff, 125 °C (the cycle sign-off run; 123.1 µA in the generated-sizing
       sign-off run, before the interface load of row H1, 121.3 µA in the resized sign-off run, 90.1 µA
       before the resizing and 112.6 µA before the interface change). The sizing's budget at that
       corner reads 122.7 µA and leaves out the output inverters' own and crowbar current (sizing
       document).
     - ``supply_current`` row; ``tests/test_sizing.py`` (refusal just past 150 µA)
   * - R7
     - Loop-wire capacitance that the sizing never sees pulls the extracted frequency 15 to 35 % low.
     - serious
     - The case held, and worse than the review said: the first layout carried 12.9 to 13.3 fF of
       wiring on each loop node and ran at 121.0 MHz at tt extracted against 205.0 MHz on the
       schematic (the earlier sign-off run). The pair cell now has a fixed arrangement of its own, and
       the bias sits below the pairs, so each loop node carried 5.5 to 5.6 fF (spread 0.8 %) and the
       block ran at 164.5 MHz at tt extracted (the floorplan sign-off run). With the stage nfets at
       0.2 µm and six MRN fingers each loop node carried 6.2 fF (spread 0.9 %), and the block ran at
       141.2 MHz (the sign-off run). Resized for the frequency row, with 1.5 times the stage current,
       each loop node carries 6.16 to 6.17 fF (spread 0.28 %) and the block runs at 197.3 MHz (the
       resized sign-off run). The analysis and the attempts are in the section below, and the split of
       the wiring in the loop-wiring document. ``rimos size`` adds the estimated wiring of each loop
       node, 6.217 fF (the pair cell extracted once and the loop wire from the floorplan and the tech
       file). With the taller pair cell of row H1 each loop node carries 6.19 to 6.27 fF (spread
       1.21 %), and the block runs at 200.13 MHz (the cycle sign-off run).
     - ``freq_typ`` row; ``cap_balance`` row and the project's ``loop_wiring`` row (caps bench);
       ``tests/test_wire.py````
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
       settled full-swing oscillation. Frequency is read on n1 at its own mid-level. The five faults
       of the plan are planted, each with the part it guards. The clamp sized like the discharge
       device leaves every start-up run without oscillation (280 ns at all ten points), and the
       single source pfet at 0.15 µm keeps the nominal current as far as the kit's least width allows
       (0.42 µm, about 1.6 times the current) and pushes 15.5 to 23.0 %/V (the faults check of
       ``signoff run --only faults``, 2026-12-26).
     - ``tests/test_measure.py``; the five ``[[fault]]`` entries of ``signoff/ring3_sky130.toml``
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
     - Start-up branch: MSP (a 0.42/8 µm pfet, always on) pulls node su high while vcn is low; su
       turns on MSK, which pulls vbp down and starts the reference, and MSC, which pulls vbc down. Once
       vcn is up, MSN pulls su low and both switches turn off. The start-up capacitor MSR couples su to
       VDD, so that every fast supply ramp lifts su whatever charge vcn still holds (row S1). The own
       check passes all 36 cases (1 ms VDD ramp, VCTRL stepped from 0 V to 0.75 V with VDD on, at every
       corner and both supply limits; ``make own`` on 2026-12-25, run again after the interface change,
       after the resizing for the frequency row and on 2026-12-26 with MSR, with the same result). Its
       first run also showed that with VCTRL held at 0 V the bias has no stable zero-current state any
       more: the start-up branch and the bias take turns, and the ring runs in bursts. A user who parks VCTRL at 0 V to stop the clock gets bursts, not silence; this is
       written here and is not a row of the specification.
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
     - VCTRL's range is 0.70 to 0.85 V. Over it, each 50 mV step must raise the frequency by at least
       3 %, f(0.85 V) / f(0.70 V) must be at least 2.0, and the converter MNV and the stage source MPS
       must stay 50 mV above Vds,sat. The own tuning check sweeps VCTRL at every corner at 1.62 and
       1.98 V on the schematic. It passed all 10 cases before the resizing for the frequency row
       (least margins MNV 51 mV at ff, -40 °C, 1.62 V, VCTRL 0.85 V and MPS 54 mV at ss, -40 °C,
       1.62 V, VCTRL 0.70 V). On the committed sizing it passes 5 of the 10 cases (VCTRL tuning
       check, section Results on the committed sizing, run on 2026-12-25). At 1.62 V MNV or MPS comes
       within 50 mV of Vds,sat at VCTRL 0.85 V at every corner, down to -5 mV for MNV and 1 mV for MPS
       at ff, -40 °C. The design test at that corner is a listed miss; the cause and the attempts are
       in section Frequency after extraction.
       Outside the range nothing is checked.
     - ``python3 -m rimos.tuning`` (``make own``);
       ``rimos:miss:test_design_keeps_margins_over_vctrl_at_ff_cold_low_supply``
   * - I1
     - A pfet gated by a loop node with its source on VDD draws a charge from the node that follows VDD
       one for one, and a cascode does not remove it.
     - serious
     - The block as built has no such device. Only MD, MCL and MRN are gated by a loop node, and all
       three are nfets with their sources on VSS. The interface's own pushing, measured on a ring with
       an ideal stage current at every corner, was 0.28 %/V at most before the resizing, and a second
       method from charge kicks and driven interfaces gave the tt slopes within 11 % (interface
       pushing document). On the resized sizing the ring table gives 0.30 %/V at most (ff, 125 °C,
       1.62 to 1.80 V), within the 0.5 %/V line, but the second method does not settle (a kick's
       delay still moves by about 20 fs after eight periods), so ``rimos.ifpush`` exits 2 and the
       pushing budget leaves the interface unjudged (pushing budget document). The block's pushing
       row reads 3.67 %/V at most (the cycle sign-off run; 3.28 %/V in the resized sign-off run and
       2.30 %/V before the resizing).
     - ``tests/test_interface_rules.py``; ``python3 -m rimos.ifpush`` (``make ifpush``,
       ``tests/test_ifpush.py``); ``python3 -m rimos.pushbudget`` (``make pushbudget``); ``pushing``
       row
   * - I2
     - At VCTRL = 0.85 V the converter carries 1.7 times its current at the nominal point, and ff,
       -40 °C overtakes ff, 125 °C.
     - moderate
     - The supply-current row stays at the specification's nominal VCTRL. The tuning check reports the
       mean supply current at every VCTRL point without a limit. On the schematic it reaches 205.7 µA
       at ff, 125 °C, 1.98 V and VCTRL 0.85 V, and 119.8 µA at most at 0.75 V (VCTRL tuning check,
       section Results on the committed sizing). The datasheet is not written yet.
     - ``python3 -m rimos.tuning`` (``make own``); ``rimos:views:datasheet``
   * - I3
     - A ratioed interface loads the loop node with more gate than one discharge device.
     - moderate
     - MRN (six fingers of 0.84/0.2 µm) has 1.008 µm² of gate on the loop node, equal to MD (six
       fingers of 0.84/0.2 µm).
     - ``tests/test_interface_rules.py``
   * - I4
     - Moving the bias aside shortens only the loop wire; the pair cell's own wiring keeps each node
       near 10 fF.
     - serious
     - The pair cell is redrawn as well. Each loop node carries 6.27 fF of wiring at most, loop wire and
       pair cell together (the cycle sign-off run; 6.17 fF in the resized sign-off run, before the wider
       MRC of row H1 made the pair taller, 6.2 fF before the resizing and 5.5 to 5.6 fF before MRN went
       to six fingers). The sizing adds both to each loop node, 6.217 fF in its estimate (loop-node
       wiring document, section Estimate before layout).
     - caps bench; ``loop_wiring`` row (at most 8 fF); ``tests/test_wire.py``
   * - I5
     - A budget that leaves out the wiring on r and counts the output loads at 200 MHz understates the
       supply current of a block sized for 200 MHz.
     - serious
     - The committed block runs at 311 MHz at ff, 125 °C, 1.98 V and draws 132.3 µA there (the cycle
       sign-off run), against 121.3 µA before the interface load of row H1 (the resized sign-off run),
       90.1 µA before the resizing and 112.6 µA before the interface change. The current split puts
       26.9 µA of it in the interface loads, 18.5 µA in the C·VDD·f of the output loads and 2.2 µA in
       the output inverters' crowbar current (supply current split document). The block was sized on
       the extracted netlist, so the wiring on r is counted as drawn. ``rimos size`` counts every
       C·VDD·f term of the outputs at the budget corner's own frequency, and r's charge within the
       interface load's current; its estimate of r's wiring is 1.86 fF.
     - ``supply_current`` row; sizing budget (sizing document)
   * - I6
     - With input and output pins apart, a triangle of fixed proportions gives unequal loop wires.
     - minor
     - The pairs are placed from the pin offsets and short wires are padded. The layout script prints
       the three lengths (8.195 µm each in the committed layout, 5.80 to 5.94 µm in the resized
       layout), and a test holds them within 0.5 µm.
     - ``tests/test_layout.py``; ``cap_balance`` row
   * - I7
     - The plan's current split gave the output inverters more crowbar current than their total.
     - minor
     - The plan's table is corrected. The ``split`` bench splits the supply current by branch group on
       the extracted netlist. Its groups add up to the tran bench's supply current within 0.015 %, and
       its stage group agrees with three times one stage's operating-point current within 0.02 %
       (supply current split document).
     - ``supply_current`` row; ``split`` bench (``tests/test_split.py``)
   * - H1
     - At 125 °C and 1.98 V r rose too slowly, and outputs of mismatch samples stopped at 12 to 17 % of
       VDD.
     - serious
     - MRP at two fingers of 2/1.25 µm, MRC 2.4/0.15 µm, MOP 0.42/0.25 µm.
     - ``startup_mc_hot`` row
   * - S1
     - After 2 µs at 0 V, charge left on vcn held su low, and start-up took 102 ns at ss, -40 °C,
       1.62 V.
     - moderate
     - MSR couples su to the VDD ramp.
     - ``startup_cycle`` row; ``make cyclemc``

Interface trip margin
---------------------

The interface input MRN and the clamp MCL both see the loop node. When the node sits at the clamp level,
MRN carries a multiple of the clamp current and pulls the restoring node r down against the load MRP,
which carried two thirds of the stage current in the first interface (0.53 in the committed block, row
H1). The interface trips where the MRN current equals the MRP
current, so its trip point lies below the clamp level by an amount that grows with the ratio of MRN to
the clamp. In steady oscillation the loop node is discharged before it settles at the clamp level, and
r must cross the output inverter's threshold within the time that the node stays high, so the usable
margin is smaller than the DC one. A mismatch sample whose trip point comes close to the node's peak
leaves r halfway and one output stuck, while the ring itself keeps running.

With MRN at two fingers the DC margin between clamp level and trip point was 92 mV at tt, 70 mV at
ss, -40 °C, 1.62 V and 62 mV at ff, -40 °C, 1.62 V (scratch DC sweeps of one stage and one interface
with the bias, nominal models; not committed). The start-up row then failed in 7 of 40 samples at tt and
21 of 40 at ss, -40 °C, 1.62 V on the extracted netlist, and in 6 and 14 of 40 on the schematic. A third
MRN finger raises the margin to 113, 88 and 80 mV.

The attempts below were run as ``signoff sim signoff/ring3_sky130.toml startup tran push --schematic
--samples 40`` on a scratch copy of the project whose sizing file was changed as listed, on 2026-12-25.
The counts are the failing samples of 40 at tt and at ss, -40 °C, 1.62 V.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 40

   * - Change from MRN at two fingers
     - tt
     - ss_cold
     - Other result
   * - none
     - 6
     - 14
     - 225.5 MHz at tt
   * - load MRP at 2/2 µm (half the load current), with or without the stage source at four fingers
     - 40
     - 40
     - no output switches at any corner; at tt, without the stage change, r rises to 0.49 V only
   * - pfet cascode under MRP (1/0.35 µm, gate on vbc)
     - 10
     - 16
     - worse
   * - the same cascode with MRP at one finger or at 2/2 µm
     - 40
     - 40
     - no output switches
   * - output pfet MOP at 2/0.15 µm (higher inverter threshold)
     - 6
     - 16
     - OUT fails at ff, 125 °C, 1.98 V
   * - MRN and MRC at one finger of 5.0 µm
     - 4
     - 3
     - outputs fail at ff and ss, 125 °C
   * - MRN and MRC at one finger of 4.0 µm
     - 1
     - 2
     - 216.3 MHz at tt
   * - MRN at three fingers and the stage source at four fingers
     - 0
     - 0
     - 258.5 MHz at tt, but the outputs fail at ff and ss, 125 °C
   * - MRN at four fingers
     - 0
     - 0
     - 188.2 MHz at tt; the layout script finds no floorplan for it
   * - MRN at three fingers
     - 0
     - 1
     - 205.0 MHz at tt; adopted

On the extracted netlist with the rewired pair cell, MRN at three fingers passes all 40 samples at tt
and fails one of 40 at ss, -40 °C, 1.62 V (the earlier sign-off run). In that sample the loop node n1
peaks at 0.80 V and r only falls to 0.95 V, so OUT1 stays low. With the redrawn pair cell and
floorplan the counts are the same, 0 and 1 of 40, but the failing sample is another one: in sample 4
OUT3 rises to 1.04 V only (the floorplan sign-off run).

A lower load current would lower the trip point further, but the hot corners then fail. With MRN at
three fingers and the rewired pair, on the extracted netlist (``signoff sim signoff/ring3_sky130.toml
startup tran --samples 40`` on a scratch copy, 2026-12-25), MRP at 2/1.25 µm fails no sample at tt
and one at ss, -40 °C, 1.62 V, but the start-up row fails at ff and ss, 125 °C, 1.98 V. MRP at
2/1.5 µm fails 36 and 7 samples, and the start-up row fails at both hot corners at both supply limits
and at tt, 1.98 V. The hot-corner failures were not probed further.

Cause of the raised low level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sample 4 of the floorplan sign-off run was run again with every loop node and every node r written out
(its ``run.sp`` from the sign-off run folder, same seed, scratch copy). The ring runs, but
n3 settles at 0.770 V while n1 and n2 reach 0.847 and 0.821 V. Node r3 then only falls to 0.52 V, which
leaves OUT3 at 1.04 V. n1, whose discharge device MD is gated by n3, only falls to 0.31 V, against
0.02 V on the other two nodes. So the low level rises on the node after the one whose clamp level is
low, and both the upper and the lower margin of the trip window are lost in the same sample.

The clamp level is the clamp's gate-source voltage at the stage current, and a minimum-length clamp
has a large threshold mismatch. The kit scales its nfet coefficient (3.356 mV·µm) by width and length
factors that grow at short length, which gives the following sigma of the threshold:

.. list-table::
   :header-rows: 1

   * - Finger, µm
     - clamp, one finger, mV
     - MD, six fingers, mV
     - clamp against MD, mV
   * - 0.84/0.15
     - 24.3
     - 9.9
     - 26.3
   * - 0.84/0.2
     - 18.0
     - 7.3
     - 19.4
   * - 0.84/0.25
     - 14.5
     - 5.9
     - 15.7
   * - 0.84/0.3
     - 12.4
     - 5.0
     - 13.4

A 2.5-sigma clamp at 0.84/0.15 µm moves its node's clamp level by about 60 mV, which is about what
sample 4 shows on n3. That is most of the DC margin between the clamp level and the trip point, and the next
stage's discharge device, gated by that node, loses most of its ratio k at the slow cold corner. The cause is the clamp's length, not the interface, which is why every interface of
the plan's candidate table showed the same raised low level. The fix is to lengthen the clamp and,
with it, the discharge device (same finger, six fingers) and the interface input MRN.

Runs on the schematic with a lumped 5.5 fF on each loop node and 3 fF on r (a scratch harness that
writes each finger as its own instance, so that each has its own mismatch draw, 40 seeds at ss, -40 °C,
1.62 V with the sign-off header of that corner, 2026-12-25, not committed) give:

.. list-table::
   :header-rows: 1

   * - Stage nfets, interface as before
     - failing samples
     - highest low level, V
     - tt frequency, MHz
   * - 0.84/0.15 µm (the floorplan design)
     - 2
     - 0.383
     - 156.9
   * - 0.84/0.2 µm
     - 0
     - 0.064
     - 143.9
   * - 0.84/0.25 µm
     - 0
     - 0.022
     - 133.2
   * - 0.84/0.3 µm
     - 0
     - 0.019
     - 128.5

0.2 µm is the shortest length that holds the low level, and it costs the least frequency, so it is
adopted. The frequency loss comes from MD's larger gate on the previous node.

Interface change
~~~~~~~~~~~~~~~~

The interface was changed within the rules of the plan (RIMOS architecture, section Interface), with
the stage nfets at 0.84/0.2 µm. The same scratch harness measured the interface loads, the output
pfets and the crowbar current (the mean of the smaller of the two inverter currents) with 0 V sources
in each interface. Figures are for the three interfaces together, in µA, at ff, 125 °C, 1.98 V.

.. list-table::
   :header-rows: 1

   * - Interface
     - loads
     - crowbar
     - block
     - result
   * - as before (MRN three fingers of 1.68/0.15 µm, MRC two, MRP two, MOP 1/0.15 µm)
     - 23.6
     - 22.1
     - 113.3
     - DC margin 87 mV at ss, -40 °C, 1.62 V
   * - MRP and MRC at one finger, 1.5 fF of wiring on r
     - 11.9
     - 18.5
     - 91.6
     - output swing 60 and 65 % of VDD at ff and ss, 125 °C, 1.98 V
   * - the same with MRN at six fingers of 0.84/0.2 µm
     - 11.9
     - 21.2
     - 99.4
     - full swing, crowbar barely lower
   * - the same with MOP at 0.42/0.15 µm
     - 11.8
     - 8.1
     - 86.1
     - adopted; DC margin 115 mV at ss, -40 °C, 1.62 V
   * - the same with MON at 0.42/0.25 µm
     - 11.8
     - 7.6
     - 85.8
     - no gain
   * - the same with MRP at 2/1.5 µm
     - 7.1
     - 2.5
     - 62.8
     - outputs stop at ff and ss, 125 °C, 1.98 V

The DC margins in the last column come from the harness's own DC sweep of one interface with the
bias, the same method as the trip-window table. The adopted interface keeps the devices of the first
one:

- MRN is six fingers of 0.84/0.2 µm, drawn like the clamp and MD, so its threshold follows the
  clamp's over the corners and its gate area on the loop node equals MD's (rule I3).
- MRC was one finger of 0.84/0.15 µm, which holds MRN's drain while r swings.
- MRP was one finger of 2/1 µm, a third of the stage current instead of two thirds.
- MOP was 0.42/0.15 µm. A weaker pull-up puts the inverter's threshold lower on r's slow rising edge,
  so the pull-up turns off sooner after the pull-down turns on.

With a third of the stage current r rose too slowly for the hot corners, and the block now has MRP at
two fingers of 2/1.25 µm (0.53 of the stage current), MRC at 2.4/0.15 µm and MOP at 0.42/0.25 µm
(row H1). A pull-up that is strong
only while the loop node is low would need a signal from another phase and more wiring on r. It was not
tried.

Results on the extracted netlist (the sign-off run): every sample of 40 meets the start-up row at tt
and at ss, -40 °C, 1.62 V, so ``startup_mc_cold`` is met and its row is gone from ``signoff/pending``.
Pushing is 2.30 %/V at most (2.91 before), the supply current 90.1 µA (112.6 before), start-up 75.1 ns
at most, the loop-node spread 0.90 %, the area 1702.1 µm² (1622.1 before), and each loop node carries
6.2 fF of wiring (5.55 before). The trip-window table on the schematic gives 115.4 mV at least between
the clamp level and the trip point (80.3 mV before) and 518 mV at least above the low level (trip
window document). The current split is in the supply current split document, and the interface's own
pushing in the interface pushing document.

Frequency after extraction
--------------------------

The ``freq_typ`` row asks for 180 to 220 MHz at tt. The committed design gives 197.3 MHz on the
extracted netlist (the resized sign-off run, section Resizing for the frequency row below). Before the
resizing it gave 141.2 MHz (the sign-off run); before the interface change it gave 205.0 MHz on the
schematic and
164.5 MHz extracted (the floorplan sign-off run), and the first layout gave 121.0 MHz (the earlier
sign-off run). The loss was located on the earlier
design, with MRN at two fingers and the pair cell before its rewiring, whose sign-off run gave 225.5 MHz
on the schematic and 118.7 MHz extracted. Runs marked "edited" are ngspice runs of the tran bench at tt
on a copy of that extracted netlist, with capacitors or devices removed or changed by a short script in
a scratch folder; those netlists and scripts are not committed, and they are evidence of where the loss
sits, not designs.

Where the loss sits (edited runs, 2026-12-25):

- every wiring capacitor removed: 239.8 MHz; only the loop nodes' wiring capacitors kept: 117.3 MHz.
  The loss is the wiring of the three loop nodes and nothing else.
- each loop node carries 15.5 to 16.0 fF of wiring (caps bench): 8.5 fF to VSS, 1.2 fF to each of the
  other two loop nodes, about 1 fF each to vbp, VDD and the interface's internal node, and less to the
  rest. Magic's node record of n1 holds 18.7 µm² and 94 µm of edge on metal4, that is the 47 µm loop
  wire, which by the tech file's area and edge capacitance gives at most 3.6 fF to the substrate; the
  rest of the node's wiring is inside the pair cell, on li, metal1 to metal3 and the poly gate runners.
- the loop nodes' capacitors to VSS removed: 164.3 MHz; the couplings between loop nodes removed:
  134.0 MHz; every loop-node wiring capacitor halved: 159.0 MHz.
- the discharge device MD at 4 fingers instead of 6: 132.9 MHz; the interface input MRN at 1 finger
  instead of 2: the outputs stop switching.

So a layout with half the loop wiring would still fall short of 180 MHz at today's current, and more
current has to come out of the 150 µA supply budget, of which the output inverters take about 50 µA at
ff, 125 °C, 1.98 V as crowbar current while their input, the interface's restoring node r, moves slowly.

Attempts:

1. Converter MNV at 3 fingers (bias and stage current 1.5 times): 172 MHz at tt, 164.8 µA at ff,
   125 °C, 1.98 V, over the supply limit (extracted, earlier session).
2. MNV at 3 fingers of 2/3 µm and a buffer inverter before each output: 196 MHz, 194 µA (extracted,
   earlier session).
3. Stage sources MPS and MPC at 5 fingers: the outputs stop switching (extracted, earlier session).
4. MD at 4 fingers, MNV at 3 fingers, output pfet MOP at 0.42/0.5 µm to cut the crowbar current, and the
   vcn branch pfet MPN at 2/1.4 µm to keep the cascode MNC in saturation (saturation table passed), in
   a whole sign-off run on 2026-12-25: 197.8 MHz at tt, 140.0 µA at ff, 125 °C, 1.98 V, loop-node
   spread 3.3 %, area 2320.6 µm²; but at ff, -40 °C no output switches at any supply, the swing at tt,
   1.62 V is 1.39 V (below 90 % of VDD), so the startup row misses there, and the mismatch rows fall to
   27 of 40 samples at tt and 39 of 40 at ss, -40 °C, 1.62 V. The own start-up check failed 5 of 36
   cases. Not adopted.
5. On the extracted netlist of attempt 4 (edited runs): MOP at 0.42/0.25 or 0.42/0.35 µm restores the
   1.62 V swing but not ff, -40 °C; MPN back at 2/1 µm (vcn higher, so the interface cascode MRC pulls
   harder) brings ff, -40 °C, 1.98 V back at 222.7 MHz, but not at 1.62 V, and the swing at ff, 125 °C,
   1.98 V falls to 1.66 V; a weaker output nfet MON (0.42/0.35 or 0.42/0.5 µm) stops the outputs at ff,
   125 °C. Not adopted.

6. The pair cell rewired (adopted): pfet drains and gates taken out toward the nfet row, one gate contact
   on single fingers, inner drains on even fingers, shorter loop stubs, one mcon at the routed end of
   each contact. The loop nodes went from 15.5 to 16.0 fF of wiring to 12.4 to 12.7 fF and the
   restoring node r from about 8.6 to 4.2 fF, and the frequency at tt from 118.7 to 130.6 MHz, with the
   area unchanged (``signoff sim signoff/ring3_sky130.toml caps tran --corner tt`` on the earlier
   sizing, 2026-12-25). An extraction of the pair cell alone puts about 4.3 fF of each loop node on the
   metal4 loop wire, 5.6 fF on the output net inside the pair (metal1 across the nfet row's tap ring and
   a 6.3 µm metal2 track from the MD drains to the MRN gate) and 2.5 fF on the MD gate poly and its li
   straps. Loop nets on the tracks nearest their rows, a 0.56 µm track pitch and lower loop pins gave
   no gain.
7. MRN at three fingers for the mismatch rows (adopted, section Interface trip margin): 121.0 MHz
   extracted, 205.0 MHz on the schematic (the earlier sign-off run).
8. The pair cell drawn in a fixed arrangement of its own and the bias moved below the pairs (adopted,
   loop-wiring document): each loop node carries 5.5 to 5.6 fF of wiring instead of 12.9 to 13.3 fF,
   the loop wires are 6.7 to 7.1 µm instead of 46.1 µm, and the area is 1622.1 µm² instead of
   2358.9 µm². The block runs at
   164.5 MHz at tt extracted, with every other binding row as before: pushing 2.91 %/V, supply
   current 112.6 µA, start-up 81.9 ns, all 40 samples at tt (the floorplan sign-off run).
9. The stage nfets at 0.84/0.2 µm and the interface resized for the mismatch rows (adopted, section
   Interface trip margin): 141.2 MHz at tt extracted, 90.1 µA at ff, 125 °C, 1.98 V (the sign-off run).
   The longer discharge device loads the previous node with twice the gate area of before.

Attempts 4 and 5 show that once the loop runs at 200 MHz the interface stage is the limit: its restoring
node r is pulled up only by the load MRP at two thirds of the stage current, and pulled down through the
cascode MRC, whose drive follows vcn, so at the corners its edges no longer fit a half period. The
rewired pair has less wiring on r, but each loop node still carries about 13 fF of wiring, which costs
41 % of the schematic's frequency, and the current needed to charge it does not fit the 150 µA budget
with this interface.
Attempt 8 gave the pair cell far less wiring and a short loop wire, which took the block from
121.0 to 164.5 MHz at the same current. Attempt 9 gave back 14 % of it for the mismatch rows and took
22 µA out of the supply current at ff, 125 °C, 1.98 V. The remaining 27 % up to 180 MHz needs more stage
current, which the current saved by the interface change can pay for.

Resizing for the frequency row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The attempts below start from the sizing of the sign-off run (141.2 MHz, 90.1 µA). Each was a sizing
file changed in a scratch worktree, built with ``make views`` and run with ``signoff sim
signoff/ring3_sky130.toml BENCH --corner C`` for the tran, push and startup benches on its extracted
netlist, with ``--samples 40``
for the mismatch counts at ss, -40 °C; "whole run" means ``signoff run`` on that sizing. All ran on
2026-12-25. Frequencies are at tt, 1.8 V, supply currents at ff, 125 °C, 1.98 V, and the failure counts
are of 40 samples at ss, -40 °C, 1.62 V.

10. The converter MNV at three fingers, so that the reference and every mirror of it carry 1.5 times
    their current: 204.0 MHz, 128.0 µA, 40 of 40 samples pass. The whole run fails the pushing row with
    7.19 %/V at ff, 125 °C (4.49 %/V at tt), and the saturation table fails with MNC 40 mV above
    Vds,sat at ss, -40 °C, 1.62 V. The vcn diode MNN kept its size, so vcn rose with the current and
    left MNC too little voltage at the low supply. At ff, 125 °C the table's lower half-range slopes
    were 2.61 %/V for the reference and 6.85 %/V for the stage current.
11. MNV at two fingers of 2/2.5 µm: 181.8 MHz, 117.8 µA, too close to the 180 MHz limit. Not pursued.
12. The stage source MPS and cascode MPC at four or five fingers: the frequency does not move, and LVS
    fails (23 pfets in the layout against 17 in the schematic, with unmatched nets on vbp, vbc and x).
    The pair cell drew the extra fingers but did not wire them as the schematic does. It now refuses
    any finger count of MPS and MPC but three before drawing (Pair cell sizes, section Drawable sizes).
13. MPS, MPC and the interface load MRP wider, at the same finger count (widths in µm, MPS/MPC/MRP):
    3/1.5/3 gives 177.8 MHz and 110.2 µA, 3.5/1.75/3.5 gives 196.2 MHz and 121.2 µA, 4/2/4 gives 213.2
    MHz and 131.9 µA, with pushing of 3.2 %/V or less. With 3.7/1.85/3.7 µm and MOP at 0.42/0.5 µm the
    tran bench gives 203.2 MHz and 119.2 µA, but in the whole run start-up at ss, -40 °C, 1.62 V takes
    96.8 ns and 7 of 40 samples fail. In a start-up run with vbp written out, vbp stays near 1.40 V
    until about 35 ns, falls to 0.26 V at 80 ns and settles near 0.40 V after about 110 ns, with the
    larger MPS gates on it. MSP at 0.42/4 µm, a stronger pull-up on the start-up node su, brings
    start-up back to 76 ns. The mismatch failures remain: 2 of 40 with MOP at 0.42/0.15 µm. In a failing
    sample, node r of one interface falls from 1.62 to 0.58 V in 3 ns while its loop node sits at 0.86
    V, so its output stays low. The wider MRP puts more drain on r. A longer load (MRP at 3.7/1.25 µm)
    gives 3 failures, 3.7/1.5 µm stops every output, and a higher clamp level (MCL at 0.6/0.2 µm) gives
    2 failures. MRP at a width other than MPS's gave a broken layout in three tries (LVS and DRC fail in
    the one checked), so a narrower load with the wider source was not tried extracted. Not adopted.
    The pair cell now refuses an MRP of another width than MPS's before drawing.
14. Back to MNV at three fingers, with MNN at 0.63/3 µm so that vcn keeps its old current density, and
    MSP at 0.42/4 µm: the saturation table passes, 202.2 MHz, 128.8 µA, 40 of 40 pass (worst 56.1 ns),
    but pushing is 5.42 %/V at ff, 125 °C. The stage current's lower half-range slope there is
    5.05 %/V against the reference's 0.84 %/V. The vbc diode MPB (0.42/4.5 µm) carries 1.5 times its
    current and needs 1.73 V at ff, 125 °C (attempt 10's table), which leaves the vbc sink MNK 0.25 V at 1.98 V and nothing
    at 1.62 V. MNN at 0.84/3 µm lowers vcn further, and 13 of 40 samples then fail, because vcn also
    drives the interface cascode MRC.
15. The vbc branch of attempt 14 changed. MPM at 2/3 µm (vbc branch current back to its old value) fails
    the saturation table (MPS 38 mV at ss, -40 °C, 1.62 V), gives 6.76 %/V at ss, -40 °C and
    117 ns start-up there. MPB at 0.84/4.5 µm fails the table (MPS 46 mV). MPB at 0.63/4.5 µm passes it
    (MPS 69 mV), gives 201.1 MHz, 128.3 µA, pushing 4.06 %/V at most, and 40 of 40 samples (worst
    66.1 ns), and its whole run meets every binding row.
16. The stage cascode MPC at 1.5/0.35 µm fingers, which needs less gate voltage, with MPB at
    0.84/4.5 µm: the table passes with MPS at 56 mV, and the stage current's lower half-range slope at
    ff, 125 °C falls from 3.29 to 1.95 %/V. One sample of 40 fails (2 with MPB at 0.63 µm). MPC at
    2/0.35 µm passes 40 of 40 but runs at 192.3 MHz with 3.17 %/V at tt. MPC at 0.25 µm length broke
    the pair cell (LVS and DRC fail), and the cell now refuses MPC shorter than 0.3 µm before drawing.
17. The interface cascode MRC at 1.2/0.15 µm on attempt 15: 40 of 40 pass with the worst at 56.5 ns
    instead of 66.1 ns, 129.2 µA. With the output pfet MOP at 0.42/0.35 µm as well: 124.2 µA, 40 of 40
    (worst 58.3 ns). MOP at 0.42/0.25 µm gives 124.9 µA.
18. Attempt 16 (MPC at 1.5/0.35 µm, MPB at 0.84/4.5 µm) with attempt 17's MRC and MOP, on MNV at
    three fingers, MNN at 0.63/3 µm and MSP at 0.42/4 µm. The whole run gives 197.3 MHz at tt, pushing
    3.25 %/V at most, 123.5 µA, start-up 54.4 ns at most, and 40 of 40 samples at tt (worst 37.7 ns)
    and at ss, -40 °C, 1.62 V (worst 57.5 ns). The VCTRL tuning check then found no settled frequency
    at ss, -40 °C, 1.98 V and VCTRL 0.70 V, where the periods scatter over 24 % of their mean. MSP at
    0.42/8 µm removes this (the same check at tt, ss, -40 °C and ff, -40 °C). Node su was not probed,
    so how the stronger pull-up disturbs the ring there is not shown. Not adopted.
19. Adopted: attempt 18 with MSP back at 0.42/8 µm. The resized sign-off run gives 197.3 MHz at tt,
    pushing 3.28 %/V at most (ff, 125 °C), 121.3 µA at ff, 125 °C, 1.98 V, start-up 73.3 ns at most
    (ss, -40 °C, 1.62 V), 40 of 40 samples at tt (worst 48.5 ns) and at ss, -40 °C, 1.62 V (worst
    75.3 ns), loop-node spread 0.28 %, 6.17 fF of wiring on the largest loop node, and 1760.0 µm², the
    bias cell being taller with the longer MSP. The saturation table passes, with MPS 56 mV above
    Vds,sat at ss, -40 °C, 1.62 V as the least margin, and the own start-up check passes 36 of 36.

The VCTRL tuning check (row C3) misses on the adopted sizing. At 1.62 V and VCTRL 0.85 V, MNV or MPS
comes within 50 mV of Vds,sat at every corner, down to -5 mV for MNV and 1 mV for MPS at ff, -40 °C
(VCTRL tuning check document). The converter carries about 1.7 times its nominal current at 0.85 V,
and with 1.5 times the nominal current of the earlier sizing the reference and source pair no longer
fit 1.62 V there. Two attempts on the tuning check alone, at tt, ss, -40 °C and ff, -40 °C: MNC at six
fingers gives -1 mV for MNV and 0 mV for MPS at ff, -40 °C, 1.62 V; MPD at three fingers with MNV at
four, which gives the stage 1.33 times the earlier current at a lower density in MPD, gives 10 and
21 mV. More stage current at the same density needs more source fingers, which the pair cell does not
draw (attempt 12). The design test
``test_design_keeps_margins_over_vctrl_at_ff_cold_low_supply`` stands in ``signoff/pending`` as a
listed miss with these figures.

The pushing row is met at 3.28 %/V, but not every line of the plan's pushing budget is (pushing budget
document, run on the adopted sizing). The reference moves by 0.83 %/V at most, within its 1.5 %/V line.
The stage source copy, the stage current's slope less the reference's, is 1.44 %/V at ss, -40 °C,
1.21 %/V at ff, -40 °C and 1.12 %/V at ff, 125 °C in the lower half-range, over its 1.0 %/V line. The
sizing before the resizing had 1.01 %/V at both headroom corners (saturation table), so the line was
already at its limit, and the added stage current took MPS closer to the edge of saturation at
1.62 V. The design test ``test_design_stage_copy_within_its_line_at_ss_cold`` is a listed miss with
these figures. The interface line is not judged, because the interface pushing bench cannot finish its
second method on this sizing (row I1).

Three things bound the resizing. The reference branch has about 0.36 V for MNV and MNC under the pfet
diode at ss, -40 °C, 1.62 V, so any change in vcn moves margin from one to the other. The vbc branch has
to give MPS its Vds,sat plus 50 mV at ss, -40 °C while MNK stays saturated at ff, 125 °C, and MPC's
gate-source voltage, raised by its body effect, sits between the two; a wider MPC is what made room.
The interface pulls r down through MRC, whose drive follows vcn, and pulled it up through MRP at a
third of the stage current in that sizing, so its edges have to fit the shorter period at ss, -40 °C
with mismatch. The
attempts that widened the stage and load pfets failed there in 2 to 11 samples of 40. Those that raised
the reference current passed 40 of 40, except where vcn was lowered (attempt 14) and attempt 16 before
MRC was widened.

Output duty cycle
~~~~~~~~~~~~~~~~~

The ``duty_cycle`` stretch row asks for 45 to 55 % at 1.8 V at every corner. The committed block gives
52.2 to 64.7 % (the cycle sign-off run; 60.5 to 72.7 % in the resized sign-off run, before the load of
row H1), so the row is missed at three corners. A stretch row gates nothing, and it stands in no
pending row. The output is high while r is low. r falls fast when the loop node
passes the trip point, but it rises only on the load current, so the output inverter switches late in
r's rise. In the tran bench's run at tt (sizing of attempt 13 at 3.5 µm with MOP at 0.42/0.5 µm, its
``run.sp`` with ``wrdata`` changed to write r, not committed), r took 1.5 ns to rise from 0.1 V to 0.9 V, 30 % of the period.

Attempts on the output inverter alone, on the extracted netlist, duty cycles at 1.8 V:

- MOP at 0.42/0.3 and 0.42/0.5 µm (attempt 10's bias): 66.8 and 64.6 % at tt, 72.8 and 69.1 % at ff,
  125 °C, against 68.9 and 76.2 % with 0.42/0.15 µm. MON at 0.84/0.15 µm: 68.2 % at tt.
- MOP at 0.42/0.8 µm (attempt 13 at 3.5 µm): 53.6 to 60.9 % over the five corners, but the output
  swing at 1.62 V falls to 1.38 to 1.41 V at four corners, under the startup row's 90 % of VDD.
- MOP at 0.42/1.0 µm with MON at 0.84/0.15 µm (same base): 46.5 to 52.1 % at all five corners, inside
  the row, but the swing is 1.49 to 1.83 V at 1.8 V and 1.06 to 1.35 V at 1.62 V. MOP at 0.42/1.2 µm
  swings less still, and at 0.42/1.6 µm the outputs stop.
- MOP at 0.42/0.6 µm with MON at 0.84/0.15 µm: 55.5 to 63.6 %, swing 1.555 V at ff, 125 °C, 1.62 V.
- MOP at 0.42/0.25 and 0.42/0.35 µm on the adopted bias: 67.1 and 66.3 % at tt. The adopted sizing
  keeps 0.42/0.35 µm for its lower crowbar current.

A weak pull-up delays the output's rising edge and so shortens its high time, but it cannot charge the
10 fF load to full swing within r's low time. The row needs a faster rise of r, that is more load
current or less capacitance on r, which is a change of the interface and not of the output inverter.
It was not attempted here.
