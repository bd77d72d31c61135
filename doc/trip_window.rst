Interface trip window
=====================

Each loop node of ``ring3_sky130`` swings between a low level, set by the discharge device MD while the
previous node is still rising, and the clamp level, where the clamp MCL takes the whole source current.
The interface ``ring3_iface`` restores that swing to full logic levels. MRN, gated by the loop node,
pulls node r down through the cascode MRC against the load MRP, and the inverter MON/MOP drives the
output. The interface switches where the loop node crosses its trip point, so the trip point must sit
inside the window with room on both sides.

Both margins must be at least 80 mV at every corner and at both supply limits (RIMOS architecture,
section Interface, which puts the 3-sigma offset of the trip point from the kit's matching coefficients
at about 45 mV).

+---------------------+------------------------------------------------------------------------------+
| Margin              | What goes wrong when it is too small                                         |
+=====================+==============================================================================+
| clamp - trip        | The loop node's peak barely overdrives MRN, and r must cross the inverter's  |
|                     | threshold while the node is high. When it does not, the output stops short   |
|                     | of full swing while the ring keeps running. Before the interface change, one |
|                     | mismatch sample at ss, -40 °C, 1.62 V left OUT3 at 1.04 V (design review     |
|                     | table, section Interface trip margin).                                       |
+---------------------+------------------------------------------------------------------------------+
| trip - low          | MRN never turns off between edges, so r cannot rise and the output stays     |
|                     | high.                                                                        |
+---------------------+------------------------------------------------------------------------------+

Running the table
-----------------

You run the table on the LVS netlist of the sizing file::

   python3 -m rimos.tripwindow designs/ring3_sky130/sizing.json build/ring3_sky130/ring3_sky130.spice

``make tripwindow`` runs the same command after rebuilding the netlist when the sizing has changed.
``--wiring`` sets the capacitor on each loop node in fF. The corners come from the locked specification
of ``ring3_sky130`` (tt at 27 °C, ss and ff at -40 and 125 °C), each at 0.9 and 1.1 times its nominal VDD,
with VCTRL at the corner's 0.75 V. Three ngspice runs are made at every point, three at a time, each
in its own temporary folder and on one thread.

+--------+---------------------------------------------+------------------------------------------------+
| Run    | Circuit                                     | Result                                         |
+========+=============================================+================================================+
| clamp  | bias cell and one stage with its input on   | clamp level, the stage output at the operating |
|        | VSS                                         | point                                          |
+--------+---------------------------------------------+------------------------------------------------+
| trip   | bias cell and one interface, its input      | trip point, the input level at which the       |
|        | swept by ``.dc`` from 0 V to VDD in 1 mV    | interface output crosses VDD/2, interpolated   |
|        | steps                                       | within its step                                |
+--------+---------------------------------------------+------------------------------------------------+
| ring   | the top cell's instances copied from the    | low level, the least value of each loop node   |
|        | netlist, VDD ramped from 0 V in 2 ns, 10 fF | over the whole periods after 150 ns, and the   |
|        | on each output and 6.22 fF on each loop     | highest of the three                           |
|        | node, 300 ns transient at 20 ps             |                                                |
+--------+---------------------------------------------+------------------------------------------------+

The 6.22 fF is the largest loop-node wiring of the caps bench in the sign-off run of 2026-12-25 after
the interface change (n1, 6.2238 fF). It is placed as one
capacitor to VSS. The restoring node r gets no wiring capacitor, which does not matter for a DC trip
point.

The trip point is taken on the interface output ``out`` and not on r, because ``out`` is what the cell
delivers and its crossing includes the inverter's own threshold. The input stage's gain is high
enough that r falls by about 190 mV within the 1 mV step in which ``out`` switches, and the two
crossings differ by less than 0.1 mV (scratch run of the trip deck at ss, -40 °C, 1.62 V with r written
as well, on an earlier sizing, not committed).

Results and exit status
-----------------------

The tool prints one row per corner and supply, then the least of each margin with the point where it
occurred.

+-----------------+-------------------------------------------------------------------------------+
| Column          | Meaning                                                                       |
+=================+===============================================================================+
| f MHz           | mean frequency of the three loop nodes in the ring run, for context only      |
+-----------------+-------------------------------------------------------------------------------+
| clamp V         | clamp level                                                                   |
+-----------------+-------------------------------------------------------------------------------+
| trip V          | trip point                                                                    |
+-----------------+-------------------------------------------------------------------------------+
| low V, node     | highest of the three loop nodes' low levels, and the node that had it         |
+-----------------+-------------------------------------------------------------------------------+
| clamp-trip mV   | clamp level minus trip point                                                  |
+-----------------+-------------------------------------------------------------------------------+
| trip-low mV     | trip point minus low level                                                    |
+-----------------+-------------------------------------------------------------------------------+

+------+------------------------------------------------------------------------------------------+
| Exit | When                                                                                     |
+======+==========================================================================================+
| 0    | every margin is at least 80 mV                                                           |
+------+------------------------------------------------------------------------------------------+
| 1    | a margin is under 80 mV                                                                  |
+------+------------------------------------------------------------------------------------------+
| 2    | the table cannot be made: a missing netlist, sizing or limits file, ngspice missing or   |
|      | failing, a value that cannot be read, or a ring that does not oscillate                  |
+------+------------------------------------------------------------------------------------------+

A loop node counts as not oscillating when it swings less than 100 mV after 150 ns, has fewer than
three whole periods there, or stops more than two periods before the end of the run. The tool also
compares every port list, instance and device size (W, L and fingers) of the netlist with the sizing
file and stops with exit 2 when they differ, because a stale netlist would give the old sizing's
table. Run ``make netlist`` after every sizing change.

Table of the committed sizing
-----------------------------

Printed on 2026-12-26 by ``taskset -c 0-2 make tripwindow`` (85 s on three cores), on the netlist built
from the committed sizing file. That sizing has the interface resized so that r rises to VDD within the
loop node's low time at 125 °C and 1.98 V, and the start-up capacitor MSR in the bias:

.. code-block:: text

      corner  process  temp C  VDD V  f MHz  clamp V  trip V   low V  node  clamp-trip mV  trip-low mV  result
          tt       tt      27   1.62  188.8   0.8263  0.6804  0.0193    n3          145.9        661.1  pass
          tt       tt      27   1.98  190.8   0.8267  0.6801  0.0192    n1          146.6        660.9  pass
     ss_cold       ss     -40   1.62  103.4   0.8529  0.7465  0.0144    n3          106.4        732.1  pass
     ss_cold       ss     -40   1.98  104.7   0.8533  0.7465  0.0144    n1          106.8        732.1  pass
      ss_hot       ss     125   1.62  200.4   0.8317  0.6455  0.0247    n1          186.2        620.8  pass
      ss_hot       ss     125   1.98  202.5   0.8321  0.6455  0.0248    n2          186.6        620.7  pass
     ff_cold       ff     -40   1.62  180.3   0.8200  0.7076  0.0164    n3          112.4        691.2  pass
     ff_cold       ff     -40   1.98  182.3   0.8204  0.7075  0.0163    n3          112.8        691.2  pass
      ff_hot       ff     125   1.62  294.2   0.7847  0.5905  0.0266    n3          194.2        563.9  pass
      ff_hot       ff     125   1.98  297.5   0.7854  0.5905  0.0269    n3          194.8        563.7  pass

   least clamp - trip: 106.4 mV at ss_cold 1.62 V
   least trip - low: 563.7 mV at ff_hot 1.98 V
   done in 85 s
   tripwindow: every margin at least 80 mV

The upper margin binds. It is least at ss, -40 °C, 1.62 V (106.4 mV), and ff, -40 °C follows at
112.4 mV. At ss, -40 °C the trip point sits about 155 mV higher than at ff, 125 °C, and the clamp level
only about 70 mV higher. The lower margin is least at ff, 125 °C, 1.98 V (563.7 mV).

The load MRP now has two fingers of 2/1.25 µm and is sized to carry 0.53 of the stage current, where
it had one finger of 2/1 µm and a third before. MRN must sink the larger current before r falls, and
the trip point rose by 17 to 26 mV at every point while the clamp level rose by at most 2 mV. The table
does not separate the effect of the load from that of the wider cascode MRC (2.4/0.15 µm, was
1.2/0.15 µm) and the shorter output pfet MOP (0.42/0.25 µm, was 0.42/0.35 µm), which were changed at
the same time. With the previous sizing the least margin was 122.2 mV at the same point (table of
2026-12-25). MRN is drawn like the clamp and the discharge device (0.84/0.2 µm fingers), so its
threshold follows the clamp's over the corners. Supply changes move every voltage and margin by less
than 1 mV, and the clamp levels at ss, -40 °C, 1.62 V and ff, 125 °C, 1.98 V match the loop node in
the Saturation table document, which was printed on the same sizing.

The table uses the default 6.22 fF of wiring on each loop node. In the cycle sign-off run (the whole
``signoff run signoff/ring3_sky130.toml`` of 2026-12-26 on this layout, which ended in SIGNOFF PASS)
the caps bench gave 6.27 fF on n3, and the table was not run again with ``--wiring 6.27``.

The low level stays below 27 mV at every point, far under the trip point. The three loop nodes of this
symmetric deck reach the same minimum within 1 µV (a separate run of the ring decks alone on
2026-12-25, before this sizing), so the node column only shows which one happened to be highest.

Two figures were compared with a second simulation on 2026-12-25, on the sizing before the resizing
for the frequency row (scratch decks, not committed). The low level was checked with an operating point
of the bias and two stages in a row, the first with its input on VSS and the second driven by the
first, so that the second stage's MD is held at the clamp level as it is while its node is low in
oscillation. At 1.98 V this gave 16.4 mV at tt and 20.6 mV at ff, 125 °C, against 17.0 and 23.1 mV in
that sizing's table. The clamp level and the trip point were checked with a separately written deck of
the same circuit (each finger its own instance, the bias written out again): 0.790 and 0.638 V at tt,
0.826 and 0.712 V at ss, -40 °C, both at 1.62 V, within 1 mV of that sizing's table. These comparisons
were not run again on the committed sizing.

Note that the table is made on the schematic netlist with nominal devices. Mismatch, the extracted
wiring and the interface's switching point in oscillation were not run. The design review table notes
that the usable margin in oscillation is smaller than the DC one, and the 45 mV offset is only budgeted
in the 80 mV limit.

``tests/test_tripwindow.py`` runs the same command and fails when a margin is under 80 mV.
