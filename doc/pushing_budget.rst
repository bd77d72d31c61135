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

The three steps were run on 2026-12-25 on the committed sizing (the resizing for 200 MHz on the
extracted netlist) and its views. The push bench began at 23:04 UTC on every core and took 25 s for the
five corners. It printed:

.. code-block:: text

   push tt: f_lo_mhz=196.38, f_nom_mhz=197.34, f_hi_mhz=198.04, slope_lo_pct_per_v=2.7027, slope_hi_pct_per_v=1.9657, pushing_pct_per_v=2.7027
   push ss_cold: f_lo_mhz=108.28, f_nom_mhz=108.85, f_hi_mhz=109.32, slope_lo_pct_per_v=2.9215, slope_hi_pct_per_v=2.372, pushing_pct_per_v=2.9215
   push ss_hot: f_lo_mhz=209.65, f_nom_mhz=210.68, f_hi_mhz=211.43, slope_lo_pct_per_v=2.7167, slope_hi_pct_per_v=1.9598, pushing_pct_per_v=2.7167
   push ff_cold: f_lo_mhz=186.5, f_nom_mhz=187.47, f_hi_mhz=188.18, slope_lo_pct_per_v=2.8576, slope_hi_pct_per_v=2.1245, pushing_pct_per_v=2.8576
   push ff_hot: f_lo_mhz=304.38, f_nom_mhz=306.19, f_hi_mhz=307.29, slope_lo_pct_per_v=3.283, slope_hi_pct_per_v=1.9929, pushing_pct_per_v=3.283
   row pushing, met: 3.28305 %/V (at most 6) at ff_hot; 5 values from 2.7027 to 3.283

ifpush (``taskset -c 3-7 python3 -m rimos.ifpush --jobs 5 --csv build/ifpush.csv``) began at 23:05 UTC,
took 200 s and exited 2. Its second method at tt did not finish, so it wrote no table. It printed:

.. code-block:: text

   interface pushing with an ideal stage current, 6.22 fF of wiring on each loop node
     corner      I uA    f 1.62 MHz    f 1.80 MHz    f 1.98 MHz  low %/V high %/V
     tt        11.616      202.1777      202.2430      202.2961   0.1794   0.1460
     ss_cold    6.588      111.0320      111.0696      111.0943   0.1883   0.1235
     ss_hot    12.698      215.0208      215.0959      215.1590   0.1939   0.1630
     ff_cold   10.786      192.6098      192.6931      192.7023   0.2402   0.0265
     ff_hot    17.098      314.5305      314.7000      314.8328   0.2993   0.2345

   ring without interfaces at tt: 0.0000 and 0.0000 %/V
   tt at half the step and a tenth of reltol: 0.1770 and 0.1462 %/V, 0.0024 %/V from the table

   second method at tt: not finished, a kick's delay still moves by 19.6 fs after 8 periods

   largest: 0.2993 %/V at ff_hot, 1.62 to 1.80 V (limit 0.5 %/V)
   ifpush: 200 s
   ifpush: cannot judge, the second method at tt did not finish: a kick's delay still moves by 19.6 fs after 8 periods

pushbudget (``taskset -c 0-2 python3 -m rimos.pushbudget --values
build/signoff/ring3_sky130.sim.push/spec/values.csv --interface build/ifpush.csv``), run without the
interface table, took 56 s and exited 2. After its progress lines it printed on stdout:

.. code-block:: text

   half-range slopes, %/V (low 1.62 to 1.80 V, high 1.80 to 1.98 V)
                      interface         reference     stage current        stage copy
     corner        low     high      low     high      low     high      low     high
     tt        missing  missing   0.3958   0.1982   1.3793   0.8379   0.9835   0.6397
     ss_cold   missing  missing   0.3281   0.2311   1.7638   1.3371   1.4356   1.1060
     ss_hot    missing  missing   0.4356   0.1806   1.2688   0.6838   0.8331   0.5033
     ff_cold   missing  missing   0.4342   0.2531   1.6395   1.0889   1.2053   0.8357
     ff_hot    missing  missing   0.8348   0.2259   1.9518   0.7366   1.1170   0.5107

   contributors, %/V, the half of larger magnitude
     corner     reference  stage copy   interface       block remainder
     line            1.50        1.00        0.50        not attributed
     tt            0.3958      0.9835     missing      2.7027   missing
     ss_cold       0.3281      1.4356     missing      2.9215   missing
     ss_hot        0.4356      0.8331     missing      2.7167   missing
     ff_cold       0.4342      1.2053     missing      2.8576   missing
     ff_hot        0.8348      1.1170     missing      3.2830   missing
     remainder: block minus the stage current's slope minus the interface's, holding the pair's charge on the loop node and the margin

   pushbudget: 56 s
   pushbudget: MISS stage copy at ss_cold: 1.4356 %/V against its line of 1 %/V, 0.4356 %/V over
   pushbudget: MISS stage copy at ff_cold: 1.2053 %/V against its line of 1 %/V, 0.2053 %/V over
   pushbudget: MISS stage copy at ff_hot: 1.1170 %/V against its line of 1 %/V, 0.1170 %/V over
   pushbudget: INCOMPLETE, 1 of the inputs or simulations failed (listed on stderr)

and on stderr:

.. code-block:: text

   pushbudget: cannot judge, build/ifpush.csv: no such file

The reference is within its 1.5 %/V line at every corner, 0.83 %/V at most. The stage copy exceeds its
1.0 %/V line at three corners, by 0.44 %/V at ss_cold, 0.21 %/V at ff_cold and 0.12 %/V at ff_hot, each
in the lower half-range. The block is within the specification's 6 %/V at every corner, 3.28 %/V at
most.

The interface is not judged. The ring table of ifpush puts every interface slope within 0.5 %/V
(0.30 %/V at most, ff_hot), but the bench does not trust its table unless the second method at tt
agrees with it, and on this sizing a kick's delay had not settled after eight periods. An earlier run
of the same command on the same day, with the start-up pull-up MSP at 0.42/4 µm, stopped at the same
place (20.1 fs). A scratch run with 0.2 fC kicks instead of 0.1 fC, not committed, stopped with
19.7 fs, so the spread does not shrink with a larger kick. The remainder is not formed while the
interface is missing.

``tests/test_pushbudget.py`` holds the design test
``test_design_stage_copy_within_its_line_at_ss_cold``, which measures the stage copy at ss_cold on the
built netlist and fails at 1.44 %/V. It is listed as a miss in ``signoff/pending``.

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

It was run on 2026-12-26 with a values file that holds the five pushing rows of the sign-off run
above. Because ifpush wrote no table, ``build/ifpush_committed_sizing.csv`` holds the ring table that
it printed above, in the columns of ``--csv``. ``make ifpush`` writes ``build/ifpush.csv`` instead
once its second method settles. The run took 65 s and printed, in %/V and for the half of larger
magnitude:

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

The lines measured in the sections above leave about 1 %/V of the block unexplained, for example
2.70 - 1.38 - 0.18 = 1.15 %/V at tt (block, stage current and interface). The rest was traced with
ring runs of the whole block, in which parts of the bias or of the ring are replaced one at a time.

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
above. At ss_cold and ff_hot the same sum gives 1.03 and 1.12 %/V against 0.97 and 1.03 %/V from the
sign-off figures, and the 0.06 to 0.09 %/V between them is the difference between these runs and the
sign-off corners. Note that the block meets its 6 %/V with the node-charge line over budget only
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
