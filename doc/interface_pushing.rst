Interface pushing
=================

Each interface stage ``ring3_iface`` hangs on a loop node of ``ring3_sky130`` through the gate of its
input device MRN, and that gate is the only way the interface can move the ring's frequency. When the
charge that MRN draws from the node changes with VDD, the ring's period changes with it. The pushing
budget gives this contributor 0.5 %/V on sky130A, measured with an ideal stage current at every corner
(RIMOS architecture, sections Pushing budget and Interface). ``rimos.ifpush`` measures it.

The bench
---------

The bench is the block's own ring with the stage source pair taken out, so that only the interfaces
can follow VDD:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - In the bench
   * - stage
     - the sizing's ``ring3_stage`` devices without MPS and MPC (MD and MCL, as the netlist draws them), and an ideal current source from VDD into the loop node in place of the pair
   * - ideal current
     - at each corner, the current of MPS in an operating point of ``ring3_bias`` and one real stage with its input on VSS, at 1.8 V
   * - interface and bias
     - ``ring3_iface`` and ``ring3_bias`` from the netlist, joined as in the top cell
   * - loads
     - 10 fF on each output, and 6.22 fF on each loop node for its wiring

The 6.22 fF is the largest loop-node wiring of the caps bench in the sign-off run of 2026-12-25 after
the interface change (n1, 6.2238 fF, Loop-node wiring, section Split by what each node couples to).
The cycle sign-off run of 2026-12-26 (``signoff run signoff/ring3_sky130.toml`` on the committed
sizing, SIGNOFF PASS) gives 6.2663 fF in its ``loop_wiring`` row, and the run below kept the default
of 6.22 fF. You can change it with ``--loop-cap``. Sizes and port lists are read from the sizing
file and the netlist. Every device of the three cells and every instance of the top cell must agree
between the two, so a netlist that was not rebuilt after a sizing change stops the run with a
request to run ``make netlist``.

Each corner of the specification's limits file is run at 1.62, 1.8 and 1.98 V with VCTRL at 0.75 V.
n1 is held at 0 V for the operating point, so the ring starts at once. The transient runs to 400 ns
with a largest step of 4 ps and ``reltol`` of 1e-4, and the frequency of n1 is taken as in the
sign-off benches, over whole periods between rising crossings of its own mid-level from 100 ns on.
The two halves of that window must give the same frequency within 1 ppm. The slopes are
(f(1.8) - f(1.62)) / 0.18 V / f(1.8) and (f(1.98) - f(1.8)) / 0.18 V / f(1.8), in %/V.

Running it
----------

You run the bench on the sizing file and the netlist built from it::

   taskset -c 0-5 python3 -m rimos.ifpush designs/ring3_sky130/sizing.json build/ring3_sky130/ring3_sky130.spice --jobs 6 --keep build/ifpush

``make ifpush`` runs the same without ``--keep``, and the run folders then go to a temporary folder.
It adds ``--csv build/ifpush.csv``, which writes the per-corner table for the pushing budget (pushing
budget document) when the bench can be trusted.
The tool makes 54 ngspice runs, three at a time on one thread each unless ``--jobs`` says otherwise,
and prints the stage currents, the table, the checks below and the largest slope. It took 440 s on
three cores on 2026-12-26, while ``make own`` ran on four other cores, and about 3 minutes on six
cores on 2026-12-25. The kept folders take about 200 MB.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Exit
     - Meaning
   * - 0
     - every slope within 0.5 %/V
   * - 1
     - the largest slope is above 0.5 %/V
   * - 2
     - the bench cannot run or cannot be trusted (any check below)

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Check
     - Fails when
   * - netlist against sizing
     - a device's W, L, fingers or nets, or an instance, differ
   * - stage current
     - below 0.1 µA, the bias has not started
   * - every run
     - ngspice reports an error, its output is missing or unreadable, n1 has fewer than 10 periods or swings less than a tenth of VDD, or the window halves differ by more than 1 ppm
   * - ring without interfaces, tt
     - either slope is larger than 0.005 %/V
   * - tt at half the step and a tenth of ``reltol``
     - either slope moves by more than 0.005 %/V
   * - kicks of the second method
     - a kick's delay still moves by more than 0.1 % of the largest delay over the eight timed crossings
   * - second method, tt
     - it differs from a simulated slope by more than a quarter of that slope plus 0.01 %/V, or it cannot finish (the table is still printed)

Results
-------

The table below was printed on 2026-12-26 by ``taskset -c 4-6 make ifpush``, on the committed sizing
and its xschem netlist. That sizing has the interface load MRP at two fingers of 2/1.25 µm (0.53 of
the stage current), the cascode MRC at 2.4/0.15 µm, the output pfet MOP at 0.42/0.25 µm and the
start-up capacitor MSR in the bias. The run exited 0 and wrote ``build/ifpush.csv``.

.. code-block:: text

   interface pushing with an ideal stage current, 6.22 fF of wiring on each loop node
     corner      I uA    f 1.62 MHz    f 1.80 MHz    f 1.98 MHz  low %/V high %/V
     tt        11.815      205.3614      205.4176      205.4663   0.1519   0.1318
     ss_cold    6.710      112.9836      113.0035      113.0117   0.0979   0.0402
     ss_hot    12.917      218.4334      218.4925      218.5503   0.1503   0.1470
     ff_cold   10.968      195.5784      195.6259      195.6585   0.1349   0.0927
     ff_hot    17.369      319.1280      319.2794      319.4099   0.2635   0.2271

   ring without interfaces at tt: 0.0000 and 0.0000 %/V
   tt at half the step and a tenth of reltol: 0.1508 and 0.1318 %/V, 0.0011 %/V from the table

   largest: 0.2635 %/V at ff_hot, 1.62 to 1.80 V (limit 0.5 %/V)
   ifpush: 440 s
   ifpush: table written to build/ifpush.csv
   ifpush: pass, every slope within 0.5 %/V

Every slope is positive, so the frequency rises with VDD. The largest is 0.26 %/V at ff, 125 °C, in
the lower half-range, within the 0.5 %/V line, and the smallest is 0.04 %/V at ss, -40 °C, in the
upper half. The ring without interfaces does not move at all, which shows that the ideal stage and
the wiring capacitors follow nothing.

Earlier runs of the same bench:

- On 2026-12-25, after the interface change of the design review table, it exited 0 with 0.2790 %/V
  at most, at ff_hot from 1.62 to 1.80 V.
- On 2026-12-25, on the sizing resized for the frequency row, it exited 2 because a kick's delay in
  its second method still moved by 19.6 fs after eight periods, and its ring table gave 0.2993 %/V at
  most, at ff_hot.
- Before the interface change of 2026-12-25, with MRN at three fingers of 1.68/0.15 µm, the stage
  nfets at 0.15 µm and 5.5 fF on each loop node, it gave 0.0462 to 0.2945 %/V.

Resolution
----------

A slope of 0.005 %/V over 0.18 V is a frequency change of 9 ppm, so each frequency must hold to a few
ppm. The figures of this section come from the earlier sizing. The window held 26 periods at ss_cold
and 77 at ff_hot, and the periods of a settled run repeat
to better than 0.1 ppm, so counting is not the limit. The solver tolerance is. At ngspice's default
``reltol`` of 1e-3 the tt slopes came out at 0.1595 and 0.1559 %/V with a 4 ps step and at 0.1587
and 0.1561 %/V with 2 ps. That is 0.010 to 0.015 %/V away from the converged values, while halving
the step alone moves them by less than 0.001 %/V. At ``reltol`` of 1e-4, 1e-5 and 1e-6, and at steps of 2, 4
and 8 ps, the slopes agreed within 0.0001 %/V at 0.1443 and 0.1454 %/V. These were scratch runs of
2026-12-25 with the tool's tt decks on the earlier sizing and 200 to 1000 ns windows. The tool therefore repeats tt at half
the step and a tenth of ``reltol`` on every run. In the run of 2026-12-26 the slopes moved by
0.0011 %/V at most.

Second method
-------------

The second method splits the tt result into a property of the ring and a property of the interface,
each from its own simulation, and the tool adds them up:

- The ring's delay per charge. Each of 24 runs of the tt ring at 1.8 V draws 0.1 fC from n1 in 5 ps,
  at one of 24 equal steps of a period after a rising mid-level crossing of n1 near 150 ns. Eight
  rising crossings of n1 from 8.5 periods after that crossing on are timed against a run without the
  kick, and their mean delay divided by 0.1 fC is the delay per charge of that phase.
- The interface's charge. The three interfaces and the bias alone are simulated with each loop node
  driven by its own waveform from the tt ring at 1.8 V (8 periods from a rising crossing of n1), at
  1.62, 1.8 and 1.98 V. The charge that n1's interface draws in each of the 24 phase steps is averaged
  over 7 periods, and its change between supplies is dQ.

Each of the three loop nodes draws its interface's charge once a period, so the period grows by
3 · Σ (delay per charge · dQ), and the slope is minus that growth over the period and 0.18 V. The
tool prints this sum with every run. From the run of 2026-12-26:

.. code-block:: text

   second method at tt: delay per charge drawn from n1 (0.1 fC kicks) against the interface's charge in each phase step
     phase   n1 V    ps/fC  dQ low aC dQ high aC
     0.000  0.425    85.53     -0.188     -0.241
     0.042  0.533    85.48     -0.074     -0.108
     0.083  0.631    85.45      0.233      0.086
     0.125  0.706    70.54     -3.625     -4.175
     0.167  0.761    14.21     -3.253     -1.353
     0.208  0.792    -0.54     -7.208     -5.018
     0.250  0.799    -0.83      8.576      1.033
     0.292  0.807    -1.51      6.743      8.616
     0.333  0.820    -3.27      1.352      3.492
     0.375  0.827    -7.63      1.847      0.488
     0.417  0.823   -18.10     -0.032     -0.006
     0.458  0.787   -36.10      0.215      0.144
     0.500  0.690   -17.81     -0.390     -0.242
     0.542  0.490    -0.12     -0.086      0.752
     0.583  0.217     0.06     -0.596      1.102
     0.625  0.045     0.06     -1.850     -1.828
     0.667  0.023     0.13     -0.123     -1.366
     0.708  0.020     0.30      0.043     -0.576
     0.750  0.020     0.98      0.058     -0.286
     0.792  0.023    12.95      0.184     -0.035
     0.833  0.044    76.40     -0.393      0.031
     0.875  0.117    85.60     -0.308      0.074
     0.917  0.210    85.63     -0.136     -0.011
     0.958  0.313    85.61     -0.288     -0.351
     3 x sum of delay x charge over 4.8681 ns: 0.1462 and 0.1325 %/V, simulated 0.1519 and 0.1318 %/V

The sum gives 0.1462 and 0.1325 %/V against 0.1519 and 0.1318 %/V simulated, 4 % low and 0.5 % high,
inside the check's quarter. On 2026-12-25 it was 9 and 11 % high after the interface change, and on
the sizing before that change the two agreed within 1 % (0.1455 and 0.1459 %/V against 0.1443 and
0.1454 %/V). While n1 ramps, the delay per charge is 85.5 ps/fC, close to 1/I = 84.6 ps/fC at
11.815 µA, as expected for a node charged by an ideal current. By about 0.79 V the next stage has
taken over and the delay falls to zero, and a kick during the fall advances the ring. The largest
single term is the step at phase 0.125, where n1 passes 0.71 V and MRN turns on and pulls its drain m
down. There the interface draws 3.6 aC less at 1.8 V than at 1.62 V, and 4.2 aC less at 1.98 V than
at 1.8 V, while the ring still waits on n1.

A plain charge count cannot give this result, because the charge that the interface draws over a
rise hardly changes with VDD. What changes is when it is drawn. Over the whole rise, from the low level
to the top, n1's interface drew 4.22593, 4.22757 and 4.22802 fC at the three supplies on the earlier
sizing, and 3 · dQ / I gives -0.058 and -0.016 %/V, the wrong sign. From the low level to the mid-level it gives 0.021 and
0.024 %/V, six to seven times too small. Both figures come from a scratch script on the kept charge runs of the
run on the earlier sizing. Driving n1's interface alone, with a bias cell of its own, gave about 0.29 and 0.24 %/V
by the same sum (scratch runs of 2026-12-25 with 96 kick phases), 1.6 to 2 times the ring's slopes.
That is why the charge runs drive all three loop nodes and share one bias, as in the block.

What was not run
----------------

The bench uses the xschem netlist with lumped wiring on the loop nodes only. The wiring on the
restoring node r and the extracted netlist were not simulated, and neither were mismatch samples or
VCTRL values other than 0.75 V. The ideal current is the stage current with the loop node at the clamp
level, while the real source's current moves along the swing. The second method was run at tt only.
