Charge source and bias model
============================

Each stage of ``ring3_sky130`` charges its loop node through the pfet pair MPS (gate vbp) and MPC
(gate vbc), and the bias sets both gates from VDD. ``rimos.source`` predicts how the currents of this
chain and the charge on the loop node follow VDD, from the sizing file and the sizing's device tables
alone, so that each line of the pushing budget (pushing budget document) has a figure before anything
is simulated. The model solves every branch in DC and holds the loop node at the clamp level, as the
saturation table does.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Branch
     - Devices
     - Solved for
   * - reference
     - pfet diode MPD (vbp) over the cascode MNC (gate vcn) over the converter MNV (gate VCTRL)
     - vbp and the node a between MNC and MNV
   * - vcn
     - MPN (gate vbp) into the long diode MNN
     - vcn
   * - vbc
     - MPM (gate vbp) into the diode MNS, mirrored by MNK into the pfet diode MPB
     - vns and vbc
   * - stage
     - MPS under MPC into the clamp MCL, input device MD off
     - the node x between MPS and MPC, and the clamp level

The start-up branch (MSP, MSN, MSK, MSC) is off in normal operation and is not modelled. The
reference and vcn branches are solved together, because MPN copies vbp into the diode that sets the
cascode gate of the reference. Each unknown is found with ``scipy.optimize.brentq`` in a nested
search, so that no solution depends on a starting guess.

Device tables
-------------

Each device is read from the sizing table of its kind whose lengths cover its own, at the width
nearest to its finger width, and its current, conductances and capacitances are scaled by width and
fingers. The tables step Vgs and Vds by 0.1 V. Between grid points the current is read as a cubic
with the table's own gds along Vds and, on a log scale, with the table's gm along Vgs. The small-signal
gm and gds are slopes of that same current, so the output resistances and the DC slopes agree.

Three widths were added to ``SIZING_TABLES`` in ``rimos/devices.py`` for this model, each written with
the same sweep as the others at the five corners (the other tables were not rewritten):

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Device
     - Table added
     - Reason
   * - MNN, 0.63/3 µm
     - nfet at 0.63 µm, L 2, 3 and 4 µm
     - no nfet table is as narrow, and the narrow-width threshold sets vcn
   * - MPB, 0.84/4.5 µm
     - pfet at 0.84 µm, L 2 and 4.5 µm
     - 4.5 µm is longer than every pfet table
   * - MPC, 1.5/0.35 µm
     - pfet at 1.5 µm, L 0.35 and 1 µm
     - read from the 2 µm table, x came out 11 to 15 mV high at every corner, which moved the stage copy at ss_cold from 1.79 to 2.15 %/V

MNC (4 µm), MNS and MNK (8 µm) are scaled from the 2 µm nfet table, and MRC (1.2 µm) from the
0.84 µm one.

The tables hold every device with its body on its source. MPC sits 0.22 to 0.47 V off its n-well and
MNC 0.21 to 0.41 V off the substrate, which raises their thresholds by 45 to 105 mV. The tables draw
each finger with xschem's drain area and perimeter, but their drain junction is reversed by Vds, since
the body sits on the source, while MPC's is reversed by VDD less the loop node. The shift and the
junction at its own reverse voltage are taken from a second table, ``rimos/tables/sizing/sky130A_body_junction.csv``, which you write with
``python3 -m rimos.source --extras`` (ngspice, about 3 minutes on one thread). It holds the threshold
shift over a source-to-body voltage of 0 to 0.8 V for every table entry, and the drain junction over
0.1 to 1.8 V of reverse voltage, once as the tables draw it and once with the area and perimeter that
xschem gives one finger (0.29·W and 2·(W + 0.29) µm). A device off its body is read at its Vgs less
the shift, and its gmb is gm times the slope of the shift.

A bias is refused when it falls outside its table, with the device named (pfet voltages are
magnitudes): Vgs below 0.3 or above 1.8 V, Vds above 1.8 V, a source more than 0.8 V off its body, or
a length that no table covers. Vds is read down to 0.05 V, half a grid step below the tables,
because the reference cascode MNC sits at 0.098 V at ff, 125 °C and 1.62 V.

Charge on the loop node
-----------------------

The stage pair's charge on the loop node is the integral of MPC's drain capacitance from 0 V to the
clamp level at the nominal supply. MPC's source x and gate vbc follow VDD, and its drain junction
faces the n-well at VDD, so this charge falls as VDD rises. The interface's charge is the integral of
MRN's gate capacitance over the same swing, with MRN's drain held by MRC from vcn at the load current
of MRP and r at VDD/2. Each is turned into pushing as minus its change over a half-range, divided by
the half-range and by the whole charge of the node over the same swing. That charge adds MPC, the
stage's own MD and MCL, the next stage's MD gate, MRN's gate and 6.22 fF of wiring (the largest loop
node of the caps bench, as in the interface pushing document). The clamp's gate and drain are added
as two capacitances, which counts its gate-drain overlap twice.

Running it
----------

You run the model on a sizing file::

   python3 -m rimos.source designs/ring3_sky130/sizing.json

It takes about 2 s and prints four tables: the operating points, the branch currents with both
half-range slopes, the output resistances and the charges. The stage copy is the stage current's
slope less the reference's, half by half, as in ``rimos.pushbudget``. With ``--compare`` it runs the
same 15 operating points in ngspice that ``rimos.pushbudget`` runs, on
``build/ring3_sky130/ring3_sky130.spice`` or ``--netlist``, and prints the model beside them (about
80 s). ``--pushing`` and ``--ring`` are described in the pushing budget document.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Exit
     - Meaning
   * - 0
     - the tables were printed
   * - 2
     - the sizing is missing or garbled, lacks a device of the branches above, joins one to other nets than the model assumes, or puts one outside its table; a table is missing or garbled; a simulation failed

Results
-------

Printed by ``python3 -m rimos.source designs/ring3_sky130/sizing.json`` on the committed sizing,
branch currents at 1.8 V in µA and half-range slopes in %/V (low 1.62 to 1.80 V, high 1.80 to
1.98 V):

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 8 8 8 8 8 8 8 8 8

   * - Corner
     - MPD µA
     - low
     - high
     - MNK µA
     - low
     - high
     - MPS µA
     - low
     - high
     - copy low
     - copy high
   * - tt
     - 8.067
     - 0.253
     - 0.126
     - 1.685
     - 18.698
     - 14.299
     - 11.626
     - 1.150
     - 0.771
     - 0.897
     - 0.645
   * - ss_cold
     - 4.640
     - 0.428
     - 0.316
     - 0.945
     - 20.946
     - 18.292
     - 6.603
     - 2.214
     - 1.649
     - 1.785
     - 1.333
   * - ss_hot
     - 8.733
     - 0.339
     - 0.156
     - 1.860
     - 15.630
     - 12.009
     - 12.699
     - 1.025
     - 0.659
     - 0.686
     - 0.503
   * - ff_cold
     - 7.569
     - 0.523
     - 0.307
     - 1.539
     - 22.111
     - 17.262
     - 10.842
     - 1.191
     - 0.712
     - 0.668
     - 0.405
   * - ff_hot
     - 11.739
     - 0.673
     - 0.271
     - 2.457
     - 27.239
     - 12.525
     - 17.100
     - 1.712
     - 0.771
     - 1.039
     - 0.500

The vcn branch (MPN) moves 3.0 to 5.8 %/V, but vcn itself moves only 3 to 6 mV over the supply
range, because MNN is a diode. The vbc branch moves 12 to 27 %/V, because MNK sits at a Vds of 0.14 to
0.21 V at 1.62 V. That current raises MPB's Vgs and so MPS's Vds with VDD, which is most of the
stage copy.

Output resistance at 1.8 V in MΩ. The second figure of each pair is the slope that the resistance
alone gives when VDD moves its far end, 100/(I·R) in %/V:

.. list-table::
   :header-rows: 1
   :widths: 12 15 15 15 15 15 13

   * - Corner
     - MPS alone
     - MPS under MPC
     - MNC over MNV
     - MPN (vcn)
     - MNK (vbc)
     - gm·ro of MPC
   * - tt
     - 0.55, 15.6
     - 42.7, 0.20
     - 132, 0.09
     - 7.45, 3.37
     - 3.90, 15.2
     - 75
   * - ss_cold
     - 0.38, 40.2
     - 38.4, 0.40
     - 88.6, 0.24
     - 14.7, 2.97
     - 5.80, 18.3
     - 99
   * - ss_hot
     - 0.71, 11.1
     - 45.5, 0.17
     - 115, 0.10
     - 5.76, 4.02
     - 4.11, 13.1
     - 62
   * - ff_cold
     - 0.84, 10.9
     - 71.0, 0.13
     - 57.2, 0.23
     - 8.57, 3.12
     - 3.67, 17.7
     - 83
   * - ff_hot
     - 0.60, 9.73
     - 33.9, 0.17
     - 51.1, 0.17
     - 4.02, 4.29
     - 2.92, 13.9
     - 55

A single source at the pair's current would move 10 to 40 %/V, so the cascode is what keeps the copy
near 1 %/V. The pair's own resistance accounts for only 0.13 to 0.40 %/V of the stage copy, and the
rest comes from vbc tracking VDD through the vbc branch.

Charge on a loop node from 0 V to the clamp level, in fC, and the pushing it gives in %/V:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - node
     - pair
     - pair low
     - pair high
     - interface low
     - interface high
   * - tt
     - 21.11
     - 1.654
     - 1.675
     - 1.359
     - 0.022
     - 0.018
   * - ss_cold
     - 21.57
     - 1.766
     - 1.702
     - 1.405
     - 0.057
     - 0.050
   * - ss_hot
     - 22.07
     - 1.761
     - 1.890
     - 1.474
     - 0.005
     - 0.004
   * - ff_cold
     - 20.32
     - 1.528
     - 1.526
     - 1.257
     - 0.038
     - 0.031
   * - ff_hot
     - 20.42
     - 1.493
     - 1.712
     - 1.319
     - 0.008
     - 0.007

The pair's charge is 8 % of the node, but it is the only charge that faces VDD, and it gives 1.3 to
1.9 %/V. The interface's DC charge hardly moves, because MRC holds MRN's drain from vcn.

Comparison with ngspice
-----------------------

``python3 -m rimos.source --compare`` ran the operating points of the saturation table (``ring3_bias``,
one ``ring3_stage`` with its input on VSS and one ``ring3_iface``) on the xschem netlist of the
committed sizing, model first and ngspice second, in %/V:

.. list-table::
   :header-rows: 1
   :widths: 12 8 16 16 16 16 16

   * - Corner
     - Half
     - reference
     - vcn
     - vbc
     - stage
     - stage copy
   * - tt
     - low
     - 0.253, 0.396
     - 4.05, 4.18
     - 18.7, 21.7
     - 1.150, 1.379
     - 0.897, 0.984
   * - tt
     - high
     - 0.126, 0.198
     - 3.13, 3.19
     - 14.3, 14.6
     - 0.771, 0.838
     - 0.645, 0.640
   * - ss_cold
     - low
     - 0.428, 0.328
     - 3.69, 3.59
     - 20.9, 21.3
     - 2.214, 1.764
     - 1.785, 1.436
   * - ss_cold
     - high
     - 0.316, 0.231
     - 3.03, 2.94
     - 18.3, 18.5
     - 1.649, 1.337
     - 1.333, 1.106
   * - ss_hot
     - low
     - 0.339, 0.436
     - 5.10, 5.19
     - 15.6, 20.3
     - 1.025, 1.269
     - 0.686, 0.833
   * - ss_hot
     - high
     - 0.156, 0.181
     - 3.63, 3.64
     - 12.0, 12.2
     - 0.659, 0.684
     - 0.503, 0.503
   * - ff_cold
     - low
     - 0.523, 0.434
     - 4.01, 3.90
     - 22.1, 23.5
     - 1.191, 1.639
     - 0.668, 1.205
   * - ff_cold
     - high
     - 0.307, 0.253
     - 3.15, 3.09
     - 17.3, 17.5
     - 0.712, 1.089
     - 0.405, 0.836
   * - ff_hot
     - low
     - 0.673, 0.835
     - 5.80, 5.97
     - 27.2, 29.7
     - 1.712, 1.952
     - 1.039, 1.117
   * - ff_hot
     - high
     - 0.271, 0.226
     - 3.96, 3.91
     - 12.5, 12.7
     - 0.771, 0.737
     - 0.500, 0.511

Currents at 1.8 V agree within 0.6 %, and every node voltage within 12 mV (vns, read from the 2 µm
table for MNS) or 9 mV (the others). The slopes agree in sign and order at every corner. The
stage copy is within 9 % at tt and ff_hot, 18 % low at ss_hot, 21 to 24 % high at ss_cold and 45 to
52 % low at ff_cold, and the reference is 14 to 37 % off at every corner. These slopes are
differences of 0.02 to 0.5 % in a current, and they hang on each device's gds where Vds is near its
saturation voltage (MPS at 0.22 to 0.47 V, MNV at 0.21 to 0.41 V), which the 0.1 V grid resolves only
roughly.

``tests/test_source.py`` holds the stage copy at tt to ngspice within 35 % in each half, which a
factor of 2 either way or a wrong sign would fail, and the operating point at tt within 20 mV. It also
checks the output resistance of MPS against the table entry by hand, every limit of the tables from
both sides, and sizings with a device removed or garbled.
