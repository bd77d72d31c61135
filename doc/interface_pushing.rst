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
     - 10 fF on each output, and 5.5 fF on each loop node for its wiring

The 5.5 fF is the largest loop-node wiring of the caps bench in the sign-off run of 2026-12-25
(5.55 fF, Loop-node wiring, section Split by what each node couples to). You can change it with
``--loop-cap``. Sizes and port lists are read from the sizing file and the netlist. Every device of the
three cells and every instance of the top cell must agree between the two, so a netlist that was not
rebuilt after a sizing change stops the run with a request to run ``make netlist``.

Each corner of the specification's limits file is run at 1.62, 1.8 and 1.98 V with VCTRL at 0.75 V.
n1 is held at 0 V for the operating point, so the ring starts at once. The transient runs to 400 ns
with a largest step of 4 ps and ``reltol`` of 1e-4, and the frequency of n1 is taken as in the
sign-off benches, over whole periods between rising crossings of its own mid-level from 100 ns on.
The two halves of that window must give the same frequency within 1 ppm. The slopes are
(f(1.8) - f(1.62)) / 0.18 V / f(1.8) and (f(1.98) - f(1.8)) / 0.18 V / f(1.8), in %/V.

Running it
----------

You run the bench on the sizing file and the netlist built from it::

   taskset -c 1-3 python3 -m rimos.ifpush designs/ring3_sky130/sizing.json build/ring3_sky130/ring3_sky130.spice --keep build/ifpush

``make ifpush`` runs the same without ``--keep``, and the run folders then go to a temporary folder.
The tool makes 54 ngspice runs, three at a time on one thread each, and prints the stage currents, the
table, the checks below and the largest slope. On three cores it takes about 5 minutes, and the kept
folders take about 200 MB.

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
     - it differs from a simulated slope by more than a quarter of that slope plus 0.01 %/V

Results
-------

The table below was printed on 2026-12-25 by the command above, on the committed sizing and its
xschem netlist. The run took 311 s on three cores and exited 0.

.. code-block:: text

   interface pushing with an ideal stage current, 5.5 fF of wiring on each loop node
     corner      I uA    f 1.62 MHz    f 1.80 MHz    f 1.98 MHz  low %/V high %/V
     tt         7.821      166.8435      166.8868      166.9305   0.1443   0.1454
     ss_cold    4.440       89.6844       89.6947       89.7021   0.0637   0.0462
     ss_hot     8.566      176.0479      176.1055      176.1572   0.1820   0.1631
     ff_cold    7.245      164.4735      164.5203      164.5714   0.1580   0.1727
     ff_hot    11.506      258.8227      258.9599      259.0774   0.2945   0.2521

   ring without interfaces at tt: 0.0000 and -0.0000 %/V
   tt at half the step and a tenth of reltol: 0.1443 and 0.1454 %/V, 0.0000 %/V from the table

   largest: 0.2945 %/V at ff_hot, 1.62 to 1.80 V (limit 0.5 %/V)

Every slope is positive, so the frequency rises with VDD, and the largest is 0.29 %/V at ff, 125 °C,
within the 0.5 %/V line. The ring without interfaces does not move at all, which shows that the ideal
stage and the wiring capacitors follow nothing.

Resolution
----------

A slope of 0.005 %/V over 0.18 V is a frequency change of 9 ppm, so each frequency must hold to a few
ppm. The window holds 26 periods at ss_cold and 77 at ff_hot, and the periods of a settled run repeat
to better than 0.1 ppm, so counting is not the limit. The solver tolerance is. At ngspice's default
``reltol`` of 1e-3 the tt slopes came out at 0.1595 and 0.1559 %/V with a 4 ps step and at 0.1587
and 0.1561 %/V with 2 ps. That is 0.010 to 0.015 %/V away from the converged values, while halving
the step alone moves them by less than 0.001 %/V. At ``reltol`` of 1e-4, 1e-5 and 1e-6, and at steps of 2, 4
and 8 ps, the slopes agreed within 0.0001 %/V at 0.1443 and 0.1454 %/V. These were scratch runs of
2026-12-25 with the tool's tt decks and 200 to 1000 ns windows. The tool therefore repeats tt at half
the step and a tenth of ``reltol`` on every run, and it printed the same two slopes in the run above.

Second method
-------------

The second method splits the tt result into a property of the ring and a property of the interface,
each from its own simulation, and adds them up by hand:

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
tool prints this sum with every run. From the run above:

.. code-block:: text

   second method at tt: delay per charge drawn from n1 (0.1 fC kicks) against the interface's charge in each phase step
     phase   n1 V    ps/fC  dQ low aC dQ high aC
     0.000  0.405   129.65     -0.305     -0.309
     0.042  0.505   129.47     -0.210     -0.278
     0.083  0.599   128.49      0.058     -0.072
     0.125  0.676   100.00     -2.732     -3.090
     0.167  0.730    16.95     -2.554     -1.758
     0.208  0.760    -1.02     -1.664     -1.166
     0.250  0.771    -1.47    -36.861    -11.470
     0.292  0.772    -2.17     35.971      1.927
     0.333  0.778    -4.59     10.102     16.854
     0.375  0.786   -12.09      0.664      0.606
     0.417  0.784   -33.17      0.330      0.450
     0.458  0.756   -62.70      0.336      0.316
     0.500  0.669   -20.14     -0.059      0.089
     0.542  0.493    -0.23      0.065      0.625
     0.583  0.281     0.18     -0.192      0.377
     0.625  0.115     0.22     -0.453      0.565
     0.667  0.038     0.32     -1.261     -1.475
     0.708  0.024     0.75     -0.486     -1.206
     0.750  0.022     3.70     -0.236     -0.696
     0.792  0.027    41.56     -0.015     -0.356
     0.833  0.056   123.06     -0.114     -0.089
     0.875  0.131   129.62     -0.030      0.044
     0.917  0.217   129.73     -0.254     -0.003
     0.958  0.308   129.74      0.100      0.241
     3 x sum of delay x charge over 5.9921 ns: 0.1455 and 0.1459 %/V, simulated 0.1443 and 0.1454 %/V

The two methods agree within 1 %. While n1 ramps, the delay per charge is 129.7 ps/fC, close to
1/I = 127.9 ps/fC at 7.821 µA, as expected for a node charged by an ideal current. Above about 0.7 V
the next stage has taken over and the delay falls to zero, and a kick during the fall advances the
ring. The low slope adds up as -0.52 ps a node and period, of which -0.27 ps comes from the step at
phase 0.125 alone. There n1 passes 0.68 V, MRN turns on and pulls its drain m down (seen on m in a
scratch rerun of the tt deck), and the interface draws 2.7 to 3.1 aC less at the higher supply while
the ring still waits on n1.

A plain charge count cannot give this result, because the charge that the interface draws over a
rise hardly changes with VDD. What changes is when it is drawn. Over the whole rise, from the low level
to the top, n1's interface draws 4.22593, 4.22757 and 4.22802 fC at the three supplies, and 3 · dQ / I
gives -0.058 and -0.016 %/V, the wrong sign. From the low level to the mid-level it gives 0.021 and
0.024 %/V, six to seven times too small. Both figures come from a scratch script on the kept charge runs of the
run above. Driving n1's interface alone, with a bias cell of its own, gave about 0.29 and 0.24 %/V
by the same sum (scratch runs of 2026-12-25 with 96 kick phases), 1.6 to 2 times the ring's slopes.
That is why the charge runs drive all three loop nodes and share one bias, as in the block.

What was not run
----------------

The bench uses the xschem netlist with lumped wiring on the loop nodes only. The wiring on the
restoring node r and the extracted netlist were not simulated, and neither were mismatch samples or
VCTRL values other than 0.75 V. The ideal current is the stage current with the loop node at the clamp
level, while the real source's current moves along the swing. The second method was run at tt only.
