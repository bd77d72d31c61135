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

At tt, 1.62 V and VCTRL 0.75 V, the tran bench of the cycle sign-off run gives 82.02 µA on the
extracted netlist, and the tuning point of the run below gives 81.8 µA on the schematic. The cycle
sign-off run is ``signoff run signoff/ring3_sky130.toml`` of 2026-12-26 on the committed sizing, and
it ended in SIGNOFF PASS. Its frequency at that point was not compared, because the wiring of the
extracted netlist lowers it. On 2026-12-25 the tran bench on the schematic and the tuning run of
that day agreed at 240.74 MHz and 75.0 µA.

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

The tables below are from ``taskset -c 0-3 make own`` on 2026-12-26, which ran
``python3 -m rimos.tuning build/ring3_sky130/ring3_sky130.spice`` with the default of two jobs after
the start-up check. The netlist is the schematic netlist of the committed sizing, with the interface
load MRP at two fingers of 2/1.25 µm, the cascode MRC at 2.4/0.15 µm, the output pfet MOP at
0.42/0.25 µm and the start-up capacitor MSR in the bias. The 50 ngspice runs took 199 s of wall
time, while ``make ifpush`` ran on three other cores. These are schematic figures without the
wiring capacitance of the extracted netlist that sign-off uses.

Supply current::

   supply current in uA, mean of Vsupply over whole periods of n1 (reported, no limit)
     corner   VDD V    0.70 V    0.85 V  largest at VCTRL V  note
     tt        1.62      47.8     166.6    166.6       0.85
     tt        1.98      52.1     187.7    187.7       0.85
     ss_cold   1.62      20.6     129.5    129.5       0.85
     ss_cold   1.98      23.2     145.6    145.6       0.85
     ss_hot    1.62      59.0     161.0    161.0       0.85
     ss_hot    1.98      63.5     177.2    177.2       0.85
     ff_cold   1.62      38.8     174.9    174.9       0.85
     ff_cold   1.98      43.0     203.4    203.4       0.85
     ff_hot    1.62      85.1     202.1    202.1       0.85
     ff_hot    1.98      92.5     226.3    226.3       0.85

Verdicts::

   VCTRL 0.70 to 0.85 V in 50 mV steps: every step at least 3%, f(0.85)/f(0.70) at least 2.0, MNV and MPS at least 50 mV above Vds,sat
     corner   VDD V    f low   f high change     least rise %        MNV mV        MPS mV  result
     tt        1.62   150.04   460.58   3.07     30.1 at 0.85     8 at 0.85    15 at 0.85  MISS: converter MNV 8 mV above Vds,sat at 0.85 V; stage source MPS 15 mV above Vds,sat at 0.85 V
     tt        1.98   151.51   491.48   3.24     35.6 at 0.85    89 at 0.70    98 at 0.70  pass
     ss_cold   1.62    63.17   347.42   5.50     47.2 at 0.85    31 at 0.85    11 at 0.85  MISS: converter MNV 31 mV above Vds,sat at 0.85 V; stage source MPS 11 mV above Vds,sat at 0.85 V
     ss_cold   1.98    64.04   369.16   5.76     53.7 at 0.85    74 at 0.70    53 at 0.70  pass
     ss_hot    1.62   176.81   430.68   2.44     25.1 at 0.85    42 at 0.85    48 at 0.85  MISS: converter MNV 42 mV above Vds,sat at 0.85 V; stage source MPS 48 mV above Vds,sat at 0.85 V
     ss_hot    1.98   178.56   452.12   2.53     28.4 at 0.85   121 at 0.70   134 at 0.70  pass
     ff_cold   1.62   127.01   502.50   3.96     35.3 at 0.85    -7 at 0.85    -2 at 0.85  MISS: converter MNV -7 mV above Vds,sat at 0.85 V; stage source MPS -2 mV above Vds,sat at 0.85 V
     ff_cold   1.98   128.35   549.15   4.28     44.1 at 0.85    69 at 0.70    75 at 0.70  pass
     ff_hot    1.62   275.53   588.84   2.14     20.8 at 0.85     6 at 0.85    45 at 0.85  MISS: converter MNV 6 mV above Vds,sat at 0.85 V; stage source MPS 45 mV above Vds,sat at 0.85 V
     ff_hot    1.98   278.30   624.45   2.24     24.6 at 0.85   109 at 0.70   153 at 0.70  pass

   tuning: 5 passed, 5 failed

Sweep points::

   sweep points (margins above Vds,sat, loop node held at the clamp level)
     corner   VDD V VCTRL V    f MHz  rise %  IDD uA  MNV mV  MPS mV run ns time s  note
     ff_cold   1.62    0.70   127.01       -    38.8      65      63    400    7.6
     ff_cold   1.62    0.75   235.87    85.7    75.9      87      79    400    8.0
     ff_cold   1.62    0.80   371.49    57.5   125.1      74      62    400    8.8
     ff_cold   1.62    0.85   502.50    35.3   174.9      -7      -2    400    8.8
     ff_cold   1.98    0.70   128.35       -    43.0      69      75    400    7.9
     ff_cold   1.98    0.75   238.56    85.9    81.9      93      97    400    9.2
     ff_cold   1.98    0.80   381.10    59.7   135.9     122     122    400    9.0
     ff_cold   1.98    0.85   549.15    44.1   203.4     155     146    400    9.4
     ff_hot    1.62    0.70   275.53       -    85.1     103     136    400    9.1
     ff_hot    1.62    0.75   379.54    37.7   122.1     125     143    400    8.5
     ff_hot    1.62    0.80   487.56    28.5   162.6      84     104    400    7.9
     ff_hot    1.62    0.85   588.84    20.8   202.1       6      45    400    8.7
     ff_hot    1.98    0.70   278.30       -    92.5     109     153    400    8.6
     ff_hot    1.98    0.75   384.46    38.1   131.2     143     174    400    8.2
     ff_hot    1.98    0.80   501.00    30.3   176.2     181     195    400    7.6
     ff_hot    1.98    0.85   624.45    24.6   226.3     218     210    400    9.2
     ss_cold   1.62    0.70    63.17       -    20.6      71      43    400    8.9
     ss_cold   1.62    0.75   134.79   113.4    46.0      92      57    400    8.8
     ss_cold   1.62    0.80   236.00    75.1    84.6     104      66    400    9.1
     ss_cold   1.62    0.85   347.42    47.2   129.5      31      11    400    8.2
     ss_cold   1.98    0.70    64.04       -    23.2      74      53    400    9.1
     ss_cold   1.98    0.75   136.46   113.1    49.9      96      71    400    8.8
     ss_cold   1.98    0.80   240.12    76.0    91.0     127      96    400    8.2
     ss_cold   1.98    0.85   369.16    53.7   145.6     164     122    400    7.6
     ss_hot    1.62    0.70   176.81       -    59.0     116     119    400    8.8
     ss_hot    1.62    0.75   256.79    45.2    89.5     146     132    400    8.3
     ss_hot    1.62    0.80   344.34    34.1   124.8     121     108    400    7.3
     ss_hot    1.62    0.85   430.68    25.1   161.0      42      48    400    7.8
     ss_hot    1.98    0.70   178.56       -    63.5     121     134    400    8.8
     ss_hot    1.98    0.75   259.79    45.5    95.3     158     155    400    7.6
     ss_hot    1.98    0.80   352.13    35.5   133.6     200     177    400    7.0
     ss_hot    1.98    0.85   452.12    28.4   177.2     243     197    400    7.2
     tt        1.62    0.70   150.04       -    47.8      84      84    400   10.2
     tt        1.62    0.75   244.61    63.0    81.8     110      99    400    8.3
     tt        1.62    0.80   353.91    44.7   123.6      89      77    400   10.8
     tt        1.62    0.85   460.58    30.1   166.6       8      15    400    7.8
     tt        1.98    0.70   151.51       -    52.1      89      98    400   10.2
     tt        1.98    0.75   247.29    63.2    87.7     117     118    400    8.3
     tt        1.98    0.80   362.32    46.5   133.3     151     142    400   10.5
     tt        1.98    0.85   491.48    35.6   187.7     188     163    400    9.2

The committed sizing fails the check in 5 of the 10 cases. ``rimos.tuning`` exits with 1, so
``make own`` stops with an error. Every case at 1.98 V passes, and the least margin there is 53 mV
for MPS at ss_cold and VCTRL 0.70 V. Every case meets the frequency rise and the frequency change,
with at least 20.8 % a step and a change of at least 2.14, both at ff_hot and 1.62 V. Every case at
1.62 V misses the saturation margin at VCTRL 0.85 V:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner, 1.62 V
     - MNV, mV
     - MPS, mV
     - Short of 50 mV, MNV and MPS
   * - tt
     - 8
     - 15
     - 42 and 35 mV
   * - ss_cold
     - 31
     - 11
     - 19 and 39 mV
   * - ss_hot
     - 42
     - 48
     - 8 and 2 mV
   * - ff_cold
     - -7
     - -2
     - 57 and 52 mV
   * - ff_hot
     - 6
     - 45
     - 44 and 5 mV

At ff_cold both MNV and MPS are below Vds,sat. The limits were left as they are. The design review
table, section Frequency after extraction, gives the cause and the attempts, and ``signoff/pending``
lists the design test at ff_cold and 1.62 V as a miss. That test was not run on this sizing.

At VCTRL 0.75 V the current stays within 150 µA at every corner and supply, up to 131.2 µA at ff_hot
and 1.98 V. At 0.85 V it is between 129.5 and 226.3 µA, and above 150 µA in 8 of the 10 cases. The
largest current of each sweep is at 0.85 V.

Against the run of 2026-12-25, the frequencies are 1 to 2 % higher, the currents 8 to 11 % higher,
and the margins at 1.62 V and 0.85 V 2 to 4 mV lower, so MPS at ss_hot now misses as well.

Earlier runs
~~~~~~~~~~~~

On 2026-12-25, on the sizing resized for the frequency row, the same check failed the same five
cases, with MNV at -5 mV and MPS at 1 mV at ff_cold, 1.62 V and VCTRL 0.85 V. An earlier run on that
day, with the start-up pull-up MSP at 0.42/4 µm, also found no settled frequency at ss_cold, 1.98 V
and VCTRL 0.70 V.
