VCTRL tuning check
==================

``ring3_sky130`` takes its frequency from VCTRL. The converter MNV in ``ring3_bias`` turns VCTRL into
the reference current, and the cascode source MPS of each stage copies that current into its loop
node. ``rimos.tuning`` sweeps VCTRL over the tuning range at every corner and at both supply limits.
It checks that each step raises the frequency and that MNV and MPS stay in saturation, and it reports
the block's mean supply current at every point, so that a datasheet can give the current at both ends
of the range. Sign-off does not run the check.

What the check runs
-------------------

Every corner of the specification's limits file (tt, ss_cold, ss_hot, ff_cold, ff_hot) is run at 0.9
and 1.1 times its VDD, which is 1.62 and 1.98 V. VCTRL goes from 0.70 to 0.85 V in 50 mV steps, so
each corner and supply has four points and two kinds of run:

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Run
     - Circuit
     - Gives
   * - transient, one per point
     - ``ring3_sky130`` from the netlist with 10 fF from each output to VSS, VDD ramped from 0 V in
       20 ns and VCTRL held at the point
     - frequency of n1 and mean supply current
   * - DC sweep, one per corner and supply
     - the instances of the top cell with every stage input tied to VSS, VCTRL swept over the points
     - margins of MNV and of the MPS of every stage above Vds,sat

The transient is ``benches/own/block_tran.sp.j2``. It loads OUT1, OUT2 and OUT3 with the same 10 fF
as the sign-off tran bench (``benches/tran.sp``), and its supply source has the same name
(``Vsupply``), so no loads had to be added for the current. In the DC sweep each loop node rests at
its clamp level, the highest level it reaches while the ring runs, which is the worst point for MPS.
Every ngspice run uses one thread.

Frequency
~~~~~~~~~

The frequency is read from the rising crossings of n1 at its own mid-level in the second half of the
run. The first run is 400 ns long. When n1 has too few periods, too little swing, or periods that
drift or scatter (limits below), the run is repeated at twice the length up to 3.2 µs, and after that
the point fails. A ring that stops more than two periods before the end of the run fails at once.

Supply current
~~~~~~~~~~~~~~

The supply current of a point is the mean of ``i(vsupply)`` between the first and the last of those
rising crossings, so it covers the same whole periods as the frequency. The mean is weighted by time
because ngspice steps are not uniform, and its sign is turned so that the current the supply delivers
is positive. This is how ``rimos.measure tran`` gives ``idd_ua`` for the tran bench, and the check
calls the same averaging function. The current includes the charge of the output loads.

The current is reported and not judged. The specification's ``supply_current`` row (at most 150 µA)
holds only at the nominal VCTRL of 0.75 V, where sign-off checks it. A point whose current cannot be
read fails with the reason in its note. This happens when the ``i(vsupply)`` column is missing, a
value is not a number, or there are fewer than two crossings to average between. Its current is
printed as ``-``, and the summary then gives no largest current for that corner and supply.

At tt, 1.62 V and VCTRL 0.75 V, the sign-off tran bench on the schematic
(``signoff sim signoff/ring3_sky130.toml tran --schematic --corner tt``, its 1.62 V run) gave
240.74 MHz and 74.99 µA on 2026-12-25. The tuning point of the run below gives 240.74 MHz and
75.0 µA. No other point was compared.

Limits
------

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Limit
     - Value
     - Constant
   * - VCTRL range
     - 0.70 to 0.85 V in 50 mV steps
     - ``LOW``, ``HIGH``, ``STEP``
   * - Supplies
     - 0.9 and 1.1 times the corner's VDD
     - ``SUPPLY_SCALES``
   * - Frequency rise over each step
     - at least 3 %
     - ``MIN_RISE``
   * - f(0.85 V) / f(0.70 V)
     - at least 2.0
     - ``MIN_CHANGE``
   * - MNV and every MPS above Vds,sat
     - at least 50 mV at every point
     - ``SATURATION_MARGIN``
   * - Whole periods of n1 in the second half
     - at least 10
     - ``MIN_PERIODS``
   * - Swing of n1 in the second half
     - at least 100 mV
     - ``MIN_SWING``
   * - Mean of the early against the late periods
     - within 1 %
     - ``PERIOD_DRIFT``
   * - Longest against shortest period
     - within 5 % of the mean
     - ``PERIOD_SPREAD``
   * - Transient lengths
     - 400 ns, 800 ns, 1.6 µs, 3.2 µs
     - ``RUN_LENGTHS``
   * - One ngspice run
     - at most 1800 s
     - ``RUN_TIMEOUT`` (``rimos/startcheck.py``)
   * - Supply current
     - reported, no limit
     -

The constants are in ``rimos/tuning.py`` unless named otherwise. A corner and supply passes when all
four points gave a frequency and a margin and every limit holds.

Running the check
-----------------

You build the netlist and run the check on it::

   make netlist
   taskset -c 0-2 python3 -m rimos.tuning build/ring3_sky130/ring3_sky130.spice --jobs 3

``make own`` runs the same command after the start-up check, with the default of two jobs.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Option
     - Effect
   * - ``--corner NAME``
     - runs only this corner of the limits file (repeatable)
   * - ``--vdd V``
     - runs only this supply, 1.62 or 1.98 V (repeatable)
   * - ``--span LOW HIGH``
     - simulates a wider VCTRL span in 50 mV steps, while the verdict stays on 0.70 to 0.85 V
   * - ``--jobs N``
     - ngspice runs at a time, one thread each (default 2); a count below 1 is refused
   * - ``--build DIR``
     - run folder (default ``build/own/tuning``)

The check prints every run with its time, and then three tables: the sweep points, the supply current
at the ends of the range with the largest over the sweep, and the verdict of each corner and supply.
Each run keeps its deck, its ngspice log and its waveforms in a folder of its own under the run
folder. ``points.csv`` in the run folder holds one row per point:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Contents
   * - ``corner``, ``vdd``, ``vctrl``
     - the point, with VDD and VCTRL in V
   * - ``freq_mhz``
     - frequency of n1
   * - ``idd_ua``
     - mean supply current, empty where it could not be read
   * - ``converter_mv``, ``source_mv``
     - margin of MNV and the least margin of the three MPS above Vds,sat
   * - ``error``
     - why the point failed, empty for a good point

The check exits with 0 when every corner and supply passes, 1 when one misses or a run fails, and 2
when the netlist, the limits file or a corner name cannot be used or no corner and supply is left to
run.

Results on the committed sizing
-------------------------------

The tables below are from
``taskset -c 0-2 python3 -m rimos.tuning build/ring3_sky130/ring3_sky130.spice --jobs 3`` on
2026-12-25, on the schematic netlist that ``make netlist`` built from the committed sizing file. The
50 ngspice runs took 180 s of wall time. ``--jobs`` was then held at 2 whatever was asked, so two
runs went at a time.
These are schematic figures without the wiring capacitance of the extracted netlist that sign-off
uses.

Supply current::

   supply current in uA, mean of Vsupply over whole periods of n1 (reported, no limit)
     corner   VDD V    0.70 V    0.85 V  largest at VCTRL V  note
     tt        1.62      43.9     151.9    151.9       0.85
     tt        1.98      47.8     171.4    171.4       0.85
     ss_cold   1.62      19.0     117.9    117.9       0.85
     ss_cold   1.98      21.4     132.9    132.9       0.85
     ss_hot    1.62      53.9     146.5    146.5       0.85
     ss_hot    1.98      58.0     160.4    160.4       0.85
     ff_cold   1.62      35.9     159.4    159.4       0.85
     ff_cold   1.98      39.7     186.2    186.2       0.85
     ff_hot    1.62      78.0     184.4    184.4       0.85
     ff_hot    1.98      84.5     205.7    205.7       0.85

Verdicts::

   VCTRL 0.70 to 0.85 V in 50 mV steps: every step at least 3%, f(0.85)/f(0.70) at least 2.0, MNV and MPS at least 50 mV above Vds,sat
     corner   VDD V    f low   f high change     least rise %        MNV mV        MPS mV  result
     tt        1.62   147.58   454.95   3.08     30.4 at 0.85    10 at 0.85    19 at 0.85  MISS: converter MNV 10 mV above Vds,sat at 0.85 V; stage source MPS 19 mV above Vds,sat at 0.85 V
     tt        1.98   149.07   484.19   3.25     35.7 at 0.85    87 at 0.70    97 at 0.70  pass
     ss_cold   1.62    62.00   342.63   5.53     47.6 at 0.85    33 at 0.85    13 at 0.85  MISS: converter MNV 33 mV above Vds,sat at 0.85 V; stage source MPS 13 mV above Vds,sat at 0.85 V
     ss_cold   1.98    62.87   362.99   5.77     53.8 at 0.85    74 at 0.70    53 at 0.70  pass
     ss_hot    1.62   173.89   425.13   2.44     25.3 at 0.85    45 at 0.85    52 at 0.85  MISS: converter MNV 45 mV above Vds,sat at 0.85 V
     ss_hot    1.98   175.71   445.56   2.54     28.4 at 0.85   119 at 0.70   133 at 0.70  pass
     ff_cold   1.62   125.08   497.02   3.97     35.7 at 0.85    -5 at 0.85     1 at 0.85  MISS: converter MNV -5 mV above Vds,sat at 0.85 V; stage source MPS 1 mV above Vds,sat at 0.85 V
     ff_cold   1.98   126.35   540.95   4.28     44.1 at 0.85    68 at 0.70    75 at 0.70  pass
     ff_hot    1.62   271.44   581.68   2.14     20.9 at 0.85     9 at 0.85    49 at 0.85  MISS: converter MNV 9 mV above Vds,sat at 0.85 V; stage source MPS 49 mV above Vds,sat at 0.85 V
     ff_hot    1.98   274.18   615.22   2.24     24.6 at 0.85   106 at 0.70   152 at 0.70  pass

   tuning: 5 passed, 5 failed

Sweep points::

   sweep points (margins above Vds,sat, loop node held at the clamp level)
     corner   VDD V VCTRL V    f MHz  rise %  IDD uA  MNV mV  MPS mV run ns time s  note
     ff_cold   1.62    0.70   125.08       -    35.9      64      62    400    8.9
     ff_cold   1.62    0.75   232.25    85.7    69.8      85      78    400    8.0
     ff_cold   1.62    0.80   366.31    57.7   114.6      75      64    400    7.9
     ff_cold   1.62    0.85   497.02    35.7   159.4      -5       1    400    8.7
     ff_cold   1.98    0.70   126.35       -    39.7      68      75    400    8.6
     ff_cold   1.98    0.75   234.89    85.9    75.4      91      96    400    8.1
     ff_cold   1.98    0.80   375.33    59.8   124.7     120     121    400    8.0
     ff_cold   1.98    0.85   540.95    44.1   186.2     152     145    400    8.5
     ff_hot    1.62    0.70   271.44       -    78.0     100     136    400    8.2
     ff_hot    1.62    0.75   374.13    37.8   111.8     123     144    400    8.0
     ff_hot    1.62    0.80   481.05    28.6   148.6      86     107    400    8.0
     ff_hot    1.62    0.85   581.68    20.9   184.4       9      49    400    8.0
     ff_hot    1.98    0.70   274.18       -    84.5     106     152    400    8.3
     ff_hot    1.98    0.75   378.93    38.2   119.8     139     173    400    7.9
     ff_hot    1.98    0.80   493.83    30.3   160.8     177     193    400    7.9
     ff_hot    1.98    0.85   615.22    24.6   205.7     213     210    400    8.9
     ss_cold   1.62    0.70    62.00       -    19.0      70      42    400    7.6
     ss_cold   1.62    0.75   132.39   113.5    42.2      90      56    400    7.8
     ss_cold   1.62    0.80   232.08    75.3    77.4     104      66    400    7.6
     ss_cold   1.62    0.85   342.63    47.6   117.9      33      13    400    7.8
     ss_cold   1.98    0.70    62.87       -    21.4      74      53    400    7.6
     ss_cold   1.98    0.75   134.04   113.2    45.9      94      70    400    7.8
     ss_cold   1.98    0.80   236.00    76.1    83.3     125      95    400    7.6
     ss_cold   1.98    0.85   362.99    53.8   132.9     161     121    400    7.9
     ss_hot    1.62    0.70   173.89       -    53.9     114     119    400    8.2
     ss_hot    1.62    0.75   252.89    45.4    81.8     144     132    400    8.0
     ss_hot    1.62    0.80   339.39    34.2   113.8     122     111    400    7.8
     ss_hot    1.62    0.85   425.13    25.3   146.5      45      52    400    8.0
     ss_hot    1.98    0.70   175.71       -    58.0     119     133    400    7.9
     ss_hot    1.98    0.75   255.78    45.6    87.0     154     154    400    8.3
     ss_hot    1.98    0.80   346.95    35.6   121.7     196     176    400    7.6
     ss_hot    1.98    0.85   445.56    28.4   160.4     239     196    400    7.9
     tt        1.62    0.70   147.58       -    43.9      83      84    400    7.8
     tt        1.62    0.75   240.74    63.1    75.0     108      99    400    7.9
     tt        1.62    0.80   348.76    44.9   113.0      90      79    400    7.9
     tt        1.62    0.85   454.95    30.4   151.9      10      19    400    7.9
     tt        1.98    0.70   149.07       -    47.8      87      97    400    7.6
     tt        1.98    0.75   243.41    63.3    80.4     115     118    400    8.0
     tt        1.98    0.80   356.75    46.6   122.0     148     141    400    7.7
     tt        1.98    0.85   484.19    35.7   171.4     184     162    400    8.2

The committed sizing fails the check in 5 of the 10 cases, and the command exits with 1. At 1.62 V
every corner misses the saturation margin at VCTRL 0.85 V. MNV comes down to -5 mV above Vds,sat at
ff_cold and MPS to 1 mV. Every case meets the frequency rise and the frequency change. The limits
were left as they are. The design review table, section Frequency after extraction, gives the cause
and the attempts, and ``signoff/pending`` lists the design test at ff_cold and 1.62 V as a miss.

An earlier run on the same day, with the start-up pull-up MSP at 0.42/4 µm, also found no settled
frequency at ss_cold, 1.98 V and VCTRL 0.70 V, where the periods scattered over 24 % of their mean in
3.2 µs. With MSP back at 0.42/8 µm that case passes.

At VCTRL 0.75 V the current stays within 150 µA at every corner and supply, up to 119.8 µA at ff_hot
and 1.98 V. At 0.85 V it is between 117.9 and 205.7 µA, and above 150 µA in 7 of the 10 cases. The
largest current of each sweep is at 0.85 V.
