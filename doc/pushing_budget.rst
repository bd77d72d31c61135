Pushing budget
==============

Pushing is the change of the ring's frequency over VDD. Its figure is the larger magnitude of the two
half-range slopes, from 0.9 to 1.0 and from 1.0 to 1.1 times VDD, in %/V relative to the frequency at
nominal VDD, and the specification allows 6 %/V at every corner. The budget of the RIMOS architecture
(section Pushing budget) splits the 6 %/V into one line a contributor. Each contributor is held to its
own line, and two contributors of opposite sign are not left to cancel each other.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Contributor
     - Line, sky130A
     - Measured by
   * - reference current over VDD
     - 1.5 %/V
     - ``rimos.pushbudget``
   * - stage source copy (output resistance of the cascode pair, vbc tracking)
     - 1.0 %/V
     - ``rimos.pushbudget``
   * - stage pair's charge on the loop node over VDD
     - 1.5 %/V
     - ring runs of ``rimos.source`` (section Where the rest comes from)
   * - interface's charge on the loop node over VDD, with an ideal stage current
     - 0.5 %/V
     - ``rimos.ifpush`` (interface pushing document)
   * - margin for corners and extraction
     - 1.5 %/V
     - not measured

The figures
-----------

``rimos.pushbudget`` forms the figures below at every corner of the specification's limits file, each
at its nominal VDD of 1.8 V. A half-range slope of a current is formed as for the frequency, for example
(I(1.8 V) - I(1.62 V)) / 0.18 V / I(1.8 V) for the low half.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Figure
     - Source
     - Formed as
   * - block
     - the ``pushing`` row of the values file that the sign-off push bench leaves, on the extracted netlist
     - as read, already the larger magnitude and without a sign
   * - interface
     - the table that ``rimos.ifpush --csv`` writes
     - the half of larger magnitude
   * - reference
     - the current of the pfet diode MPD in the saturation table's operating point (``ring3_bias``, one ``ring3_stage`` with its input on VSS and one ``ring3_iface``) at 1.62, 1.8 and 1.98 V, on the xschem netlist
     - the half of larger magnitude
   * - stage copy
     - the current of the stage source MPS in the same operating points
     - MPS slope minus MPD slope in each half, then the half of larger magnitude
   * - remainder
     - block, stage current and interface
     - block minus the stage current's slope of larger magnitude minus the interface's

The reference, the stage copy and the interface are judged against their lines. The block figure and
the remainder are printed as not attributed and are not judged. The remainder holds the pair's charge
on the loop node and the margin, which the ring runs of section Where the rest comes from separate.
Note that the block figure can come from the other half than the stage current's or the interface's
figure, so the remainder is a rough guide.

Running it
----------

You need the views of the committed sizing (``make views``). Then you run three steps::

   taskset -c 3-5 signoff sim signoff/ring3_sky130.toml push
   taskset -c 3-5 python3 -m rimos.ifpush --jobs 3 --csv build/ifpush.csv
   taskset -c 3-5 python3 -m rimos.pushbudget --values build/signoff/ring3_sky130.sim.push/spec/values.csv --interface build/ifpush.csv

The push bench extracts the layout from ``build/ring3_sky130/ring3_sky130.gds`` itself and leaves
``build/signoff/ring3_sky130.sim.push/spec/values.csv``. A whole ``signoff run`` leaves the same rows
in ``build/signoff/ring3_sky130/spec/values.csv``, which is the tool's default for ``--values``.
``make ifpush`` writes ``build/ifpush.csv``, and ``make pushbudget`` reads it with the whole run's
values file.

ifpush writes its table only when its own checks pass (exit 0 or 1). It removes an older table at the
start, so a run that cannot be trusted leaves none behind for the budget. The table has one row a
corner, with the columns ``corner``, ``current_ua``, ``vdd_low``, ``vdd_nominal``, ``vdd_high``,
``f_low_mhz``, ``f_nominal_mhz``, ``f_high_mhz``, ``slope_low_pct_per_v`` and
``slope_high_pct_per_v``.

pushbudget never runs ifpush or the push bench. It runs 15 operating points, three supplies at each
of the five corners, one after the other on one ngspice thread, in about 55 s.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Exit
     - Meaning
   * - 0
     - every judged contributor within its line at every corner
   * - 1
     - a judged contributor exceeds its line, and each miss is printed with its corner and figure
   * - 2
     - an input is missing or garbled, lacks a corner, or a simulation failed

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Input
     - Fails when
   * - values file
     - the first line is not ``row,where,value,unit,netlist``, a line has another number of fields, a ``pushing`` row is not a finite number in %/V, or a corner has two rows
   * - interface table
     - the first line is not the header above, a line has another number of fields, a slope or the nominal supply is not a finite number, a corner has two rows, or a corner was run more than 5 mV away from its nominal VDD
   * - both files
     - a corner of the limits file is absent, or a corner is named that the limits file does not name
   * - simulations
     - ngspice reports an error or prints no value, or the reference or stage current is below 0.1 µA (a bias that has not started)

A bad input does not stop the run. The tool still measures and prints everything else, marks what is
absent as ``missing``, prints every miss it can judge, lists each problem on stderr and exits 2.

Results
-------

The figures below are for the committed sizing of 2026-12-26, which has the interface load MRP at
two fingers of 2/1.25 µm, the cascode MRC at 2.4/0.15 µm, the output pfet MOP at 0.42/0.25 µm and
the start-up capacitor MSR in the bias. The block figure comes from the cycle sign-off run, the
``signoff run signoff/ring3_sky130.toml`` of that day on this sizing, which ended in SIGNOFF PASS.
The push bench was not run on its own. The pushing rows of that run, in %/V:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - pushing
     - 2.97037
     - 3.40826
     - 3.01231
     - 3.15018
     - 3.66777

``taskset -c 4-6 make ifpush`` exited 0 and wrote ``build/ifpush.csv``, with every interface slope
within 0.5 %/V (interface pushing document, section Results). ``make pushbudget`` then took 61 s and
exited 1. After its lines of currents it printed:

.. code-block:: text

   half-range slopes, %/V (low 1.62 to 1.80 V, high 1.80 to 1.98 V)
                      interface         reference     stage current        stage copy
     corner        low     high      low     high      low     high      low     high
     tt         0.1519   0.1318   0.4076   0.1953   1.4130   0.8360   1.0054   0.6408
     ss_cold    0.0979   0.0402   0.3254   0.2273   1.7584   1.3265   1.4330   1.0992
     ss_hot     0.1503   0.1470   0.4654   0.1792   1.3290   0.6856   0.8636   0.5064
     ff_cold    0.1349   0.0927   0.4362   0.2485   1.6548   1.0819   1.2186   0.8334
     ff_hot     0.2635   0.2271   0.9127   0.2242   2.0998   0.7398   1.1871   0.5156

   contributors, %/V, the half of larger magnitude
     corner     reference  stage copy   interface       block remainder
     line            1.50        1.00        0.50        not attributed
     tt            0.4076      1.0054      0.1519      2.9704    1.4054
     ss_cold       0.3254      1.4330      0.0979      3.4083    1.5520
     ss_hot        0.4654      0.8636      0.1503      3.0123    1.5330
     ff_cold       0.4362      1.2186      0.1349      3.1502    1.3606
     ff_hot        0.9127      1.1871      0.2635      3.6678    1.3045
     remainder: block minus the stage current's slope minus the interface's, holding the pair's charge on the loop node and the margin

   pushbudget: 61 s
   pushbudget: MISS stage copy at tt: 1.0054 %/V against its line of 1 %/V, 0.0054 %/V over
   pushbudget: MISS stage copy at ss_cold: 1.4330 %/V against its line of 1 %/V, 0.4330 %/V over
   pushbudget: MISS stage copy at ff_cold: 1.2186 %/V against its line of 1 %/V, 0.2186 %/V over
   pushbudget: MISS stage copy at ff_hot: 1.1871 %/V against its line of 1 %/V, 0.1871 %/V over
   pushbudget: FAIL, 4 of 15 contributors over their lines

The tool wrote nothing to stderr, and ``make`` stopped with ``Error 1``.

The block is within the specification's 6 %/V at every corner, 3.668 %/V at most (ff_hot). The
reference is within its 1.5 %/V line at every corner, 0.91 %/V at most (ff_hot), and the interface
within its 0.5 %/V line, 0.26 %/V at most (ff_hot). The stage copy exceeds its 1.0 %/V line at four
corners, each in the lower half-range:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25

   * - Corner
     - Stage copy, %/V
     - Over the line, %/V
   * - tt
     - 1.0054
     - 0.0054
   * - ss_cold
     - 1.4330
     - 0.4330
   * - ff_cold
     - 1.2186
     - 0.2186
   * - ff_hot
     - 1.1871
     - 0.1871

The remainder, which holds the pair's charge on the loop node and the margin, is 1.30 to 1.55 %/V.

On 2026-12-25, on the sizing resized for the frequency row, the push bench gave 3.28 %/V at most
(ff_hot) and the stage copy missed at ss_cold, ff_cold and ff_hot (1.44, 1.21 and 1.12 %/V). That
run had no interface figure and no remainder, because ifpush exited 2 when a kick's delay in its
second method still moved by 19.6 fs after eight periods.

``tests/test_pushbudget.py`` holds the design test
``test_design_stage_copy_within_its_line_at_ss_cold``, which measures the stage copy at ss_cold on the
built netlist. It is listed as a miss in ``signoff/pending``, and it was not run on this sizing.

Predicted beside measured
-------------------------

``python3 -m rimos.source --pushing`` prints the model of the charge source and bias document beside
each measured figure and beside the block. You run it as::

   taskset -c 1-2 python3 -m rimos.source designs/ring3_sky130/sizing.json --pushing \
      --values build/signoff/ring3_sky130/spec/values.csv --interface build/ifpush_committed_sizing.csv \
      --netlist build/ring3_sky130/ring3_sky130.spice \
      --ring-table build/ring_extracted_tt.csv build/ring_extracted_ss_cold.csv build/ring_extracted_ff_hot.csv

With ``--netlist`` it measures the reference and the stage copy with the operating points of
``rimos.pushbudget`` (about 60 s). The stage pair's charge is measured as the ``fixed`` ring of the
next section less the interface. Each input may be left out, and its column then reads ``missing``.
A missing or garbled file makes the command exit 2 after the table is printed.

It was run early on 2026-12-26, before the interface resizing and MSR of that day, with a values
file that holds the five pushing rows of the push bench of 2026-12-25 on the sizing resized for the
frequency row. Because ifpush wrote no table on that sizing, ``build/ifpush_committed_sizing.csv``
held the ring table that it printed, in the columns of ``--csv``. The command was not run again on
the present sizing, where ``make ifpush`` writes ``build/ifpush.csv``. The run took 65 s and printed,
in %/V and for the half of larger magnitude:

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11 11

   * - Corner
     - reference, model
     - measured
     - stage copy, model
     - measured
     - pair charge, model
     - measured
     - interface, model
     - measured
     - block, measured
   * - tt
     - 0.253
     - 0.396
     - 0.897
     - 0.984
     - 1.675
     - 1.856
     - 0.022
     - 0.179
     - 2.703
   * - ss_cold
     - 0.428
     - 0.328
     - 1.785
     - 1.436
     - 1.702
     - 1.876
     - 0.057
     - 0.188
     - 2.921
   * - ss_hot
     - 0.339
     - 0.436
     - 0.686
     - 0.833
     - 1.890
     - missing
     - 0.005
     - 0.194
     - 2.717
   * - ff_cold
     - 0.523
     - 0.434
     - 0.668
     - 1.205
     - 1.526
     - missing
     - 0.038
     - 0.240
     - 2.858
   * - ff_hot
     - 0.673
     - 0.835
     - 1.039
     - 1.117
     - 1.712
     - 1.837
     - 0.008
     - 0.299
     - 3.283

The sum of the model's four lines is 2.85, 3.97, 2.92, 2.76 and 3.43 %/V. The model follows the
reference, the stage copy and the pair's charge in sign and size, and it puts the pair's charge above
its 1.5 %/V line at every corner, as the ring runs measure it. It misses the interface almost
entirely, because MRC holds MRN's drain, so the DC gate charge that it models does not follow VDD.
The interface's 0.18 to 0.30 %/V comes from the transient, which the model does not hold.

Where the rest comes from
-------------------------

On the sizing resized for the frequency row, the measured lines left about 1 %/V of the block
unexplained, for example 2.70 - 1.38 - 0.18 = 1.15 %/V at tt on 2026-12-25 (block, stage current and
interface). In the run of 2026-12-26 in section Results the remainder is 1.30 to 1.55 %/V. The rest
was traced with ring runs of the whole block, in which parts of the bias or of the ring are replaced
one at a time. These runs were made before the interface resizing and MSR of 2026-12-26 and were not
repeated after them.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Case
     - Ring
   * - ``block``
     - the netlist as it is
   * - ``track``
     - vbp and vbc held by ideal sources referred to VDD, at the bias's own DC values at each supply, so the bias keeps its DC tracking and loses its dynamics
   * - ``fixed``
     - the same sources held at their offsets from VDD at the nominal supply, so neither the reference nor vbc follows VDD
   * - ``bare``
     - the block without its three interfaces and their output loads
   * - ``fixed_bare``
     - ``fixed`` without the interfaces
   * - ``fixed_bare_nojunction``
     - ``fixed_bare`` with MPC drawn without drain and source area and perimeter (schematic only)
   * - ``fixed_more``
     - ``fixed`` with vbp 1 mV further below VDD, for the ring's frequency over its stage current
   * - ``iface_vbp``
     - the interfaces' vbp, with the wiring from their nets to vbp, from an ideal source at the bias's DC value at each supply, the stages on the bias
   * - ``iface_vcn``
     - the same for the interfaces' vcn

The bias keeps running in the ideal cases, on outputs of its own, so that vcn still reaches the
interfaces. The DC values come from an operating point of the same netlist. Each case runs at 1.62,
1.8 and 1.98 V, two runs at a time on one ngspice thread each, with a 4 ps step, ``reltol`` of 1e-4,
10 fF on every output and, on the schematic, 6.22 fF on every loop node. The frequency of n1 is taken
over whole periods from 100 to 300 ns, and the two halves of that window must agree within 20 ppm
(0.011 %/V over a half-range). On the extracted netlist the stage current is not printed, because
its fingers carry no hierarchical names.

The extracted netlist is the one that the sign-off push bench leaves. These runs were made on
2026-12-26, on the hand-sized block (converter fingers of 2.0 µm), whose sizing differs from the
generated one in that width only (sizing document)::

   EXTRACTED=build/signoff/ring3_sky130.sim.push/netlists/ring3_sky130.spice
   taskset -c 1-2 python3 -m rimos.source designs/ring3_sky130/sizing.json --ring block track fixed bare fixed_bare \
      --netlist $EXTRACTED --corner tt --csv build/ring_extracted_tt.csv
   taskset -c 1-2 python3 -m rimos.source designs/ring3_sky130/sizing.json --ring block track fixed bare fixed_bare \
      --netlist $EXTRACTED --corner ss_cold --csv build/ring_extracted_ss_cold.csv
   taskset -c 1-2 python3 -m rimos.source designs/ring3_sky130/sizing.json --ring block track fixed bare fixed_bare \
      --netlist $EXTRACTED --corner ff_hot --csv build/ring_extracted_ff_hot.csv
   taskset -c 1-2 python3 -m rimos.source designs/ring3_sky130/sizing.json --ring block track fixed bare fixed_bare \
      fixed_bare_nojunction fixed_more --csv build/ring_schematic_tt.csv
   taskset -c 1-2 python3 -m rimos.source designs/ring3_sky130/sizing.json --ring iface_vbp iface_vcn \
      --netlist $EXTRACTED --corner tt --csv build/ring_extracted_tt_iface.csv

They took 228, 252, 326, 172 and 118 s. The runs at ss_cold and ff_hot use the kit's ss and ff
sections without the resistor and capacitor corners that sign-off adds there. Slopes of the
extracted block, low and high half, %/V:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - block
     - track
     - fixed
     - bare
     - fixed_bare
   * - tt
     - 2.692, 1.982
     - 3.006, 2.168
     - 2.036, 1.605
     - 3.217, 2.501
     - 2.243, 1.938
   * - ss_cold
     - 2.982, 2.528
     - 3.303, 2.722
     - 2.065, 1.806
     - 3.503, 2.937
     - 2.266, 2.017
   * - ff_hot
     - 3.372, 1.993
     - 3.478, 2.050
     - 2.137, 1.578
     - 3.835, 2.458
     - 2.502, 1.988

At tt the extracted block gave 2.993 and 2.105 %/V in ``iface_vbp`` and 2.797 and 2.051 %/V in
``iface_vcn``. The ``block`` case lands within 0.09 %/V of the sign-off push bench at each corner (2.703, 2.921 and
3.283 %/V). On the schematic at tt, in %/V, with the stage current as the mean current of MPS over
the window:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Case
     - frequency, MHz at 1.8 V
     - frequency slopes
     - stage current slopes
   * - ``block``
     - 186.829
     - 3.245, 2.453
     - 1.299, 0.748
   * - ``track``
     - 186.427
     - 3.134, 2.418
     - 1.308, 0.792
   * - ``fixed``
     - 186.427
     - 2.157, 1.860
     - 0.175, 0.155
   * - ``bare``
     - 238.036
     - 3.434, 2.675
     - 1.301, 0.791
   * - ``fixed_bare``
     - 237.983
     - 2.445, 2.129
     - 0.171, 0.151
   * - ``fixed_bare_nojunction``
     - 251.020
     - 1.633, 1.399
     - 0.171, 0.152

``fixed_more`` gave d ln f / d ln I = 0.881 at 1.8 V.

The low half of the extracted block splits exactly into three parts, each the difference of two
cases:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Part, low half, %/V
     - tt
     - ss_cold
     - ff_hot
   * - ``fixed``: pair's node charge, interface, pair's own output resistance
     - 2.036
     - 2.065
     - 2.137
   * - ``track`` - ``fixed``: DC tracking of vbp and vbc
     - 0.971
     - 1.238
     - 1.342
   * - ``block`` - ``track``: dynamics of the bias
     - -0.315
     - -0.321
     - -0.107
   * - block
     - 2.692
     - 2.982
     - 3.372

The runs show three things.

- The stage pair's charge on the loop node is the largest single contributor. With vbp and vbc held
  at fixed offsets from VDD, the stage current moves only 0.17 %/V (the pair's own output resistance,
  which the model puts at 0.20 %/V), yet the block still pushes 2.04 to 2.14 %/V. Less the interface,
  that leaves 1.84 to 1.88 %/V, of which about 0.15 %/V is the pair's output resistance
  (0.17 %/V times the 0.881 below). The charge that MPS delivers in a period, its mean current over
  the frequency, falls by 1.98 %/V in the ``fixed`` case on the schematic. Drawing MPC without drain
  area and perimeter takes 0.81 of the 2.45 %/V of ``fixed_bare``. The rest stays without them, so
  it is the junction along MPC's gate edge and MPC's overlap and channel charge, which the runs do
  not split. This line is therefore over its 1.5 %/V at tt, ss_cold and ff_hot, by about 0.2 %/V,
  and the model puts it over at every corner (1.53 to 1.89 %/V).
- The DC slope of the stage current overstates what reaches the frequency. The DC tracking of the
  bias adds 0.97 %/V at tt, 1.24 at ss_cold and 1.34 at ff_hot, against DC stage-current slopes of
  1.38, 1.76 and 1.95 %/V. One part is the pair's own resistance, which is already in ``fixed``. The
  other is that the ring turns a change of stage current into only 0.881 of that change of
  frequency (``fixed_more``), which fits a discharge part of the period that does not scale with
  the current.
- The bias's dynamics take 0.31 %/V off at tt, 0.32 at ss_cold and 0.11 at ff_hot, and only when the
  interfaces are present. Without them, ``bare`` equals ``fixed_bare`` plus the DC tracking within
  0.01 %/V at all three corners. The interfaces therefore move the stage current through the bias,
  a path that ``rimos.ifpush`` cannot see because its stage current is ideal. At tt the path is
  mostly vbp: with the interfaces' vbp ideal the block returns to 2.99 %/V, within 0.02 %/V of
  ``track``, while an ideal vcn for the interfaces gives back only 0.10 %/V. The kicks of r and of
  the outputs reach vbp through MRP's gate and the wiring, and the runs do not split the two.

The unattributed part is then the pair's node charge of about 1.85 %/V, less two terms that no line
holds: 0.4 to 0.6 %/V by which the DC stage slope overstates its share, and 0.1 to 0.3 %/V from the
interfaces acting on the bias. At tt this is 1.86 - 0.41 - 0.31 = 1.14 %/V against the 1.15 %/V
of 2026-12-25. At ss_cold and ff_hot the same sum gives 1.03 and 1.12 %/V against 0.97 and 1.03 %/V
from the figures of 2026-12-25, and the 0.06 to 0.09 %/V between them is the difference between
these runs and the sign-off corners. Note that the block meets its 6 %/V with the node-charge line over budget only
because the two negative terms cancel part of it, which the budget rules out.

What remains unexplained:

- The interfaces' effect on the bias was split by pin at tt only, and not between MRP's gate and
  the wiring to vbp.
- The 0.881 was measured at tt on the schematic only. The discharge time that would explain it was
  not measured.
- ss_hot and ff_cold were not run, so their split is not known.
- The model's node charge is within 10 % of the ring's figure, but the model counts the whole swing
  from 0 V to the clamp level and all of the period as charge time. How well those two errors cancel
  at other sizings is not known.
