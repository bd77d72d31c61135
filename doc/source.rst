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

The start-up branch (MSP, MSN, MSK, MSC) is off in normal operation and is not modelled. Its start-up
capacitor MSR has its drain, source and body on VDD and its gate on su, so it carries no DC current and
the model does not need it. The reference and vcn branches are solved together, because MPN copies vbp
into the diode that sets the cascode gate of the reference. Each unknown is found with
``scipy.optimize.brentq`` in a nested search, so that no solution depends on a starting guess.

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

The 1.5 µm pfet table now also holds L 0.25 µm, from which the sizing reads the output pfet MOP
(0.42/0.25 µm) for its current budget. This model does not read MOP. MNC (4 µm), MNS and MNK (8 µm)
are scaled from the 2 µm nfet table. MRC (2.4/0.15 µm) is scaled from the 0.84 µm nfet table, the
only nfet table that covers 0.15 µm, and MRP (2/1.25 µm) is read from the 2 µm pfet table between its
1 and 2 µm lengths. The device tables document lists every sizing table.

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
clamp level at the nominal supply. MPC's source x and gate vbc follow VDD, and its drain junction faces
the n-well at VDD, so this charge falls as VDD rises. The interface's charge is the integral of MRN's
gate capacitance over the same swing, with MRN's drain held by MRC from vcn at the load current of MRP
and r at VDD/2. Each is turned into pushing as minus its change over a half-range, divided by the
half-range and by the whole charge of the node over the same swing. That charge adds MPC, the stage's
own MD and MCL, the next stage's MD gate, MRN's gate and 6.22 fF of wiring. The wiring is a fixed value
in ``rimos/source.py``, taken from the caps bench before the taller pair cell, as in the interface
pushing document. The cycle sign-off run (the whole ``signoff run signoff/ring3_sky130.toml`` of
2026-12-26 on the committed block) gives 6.27 fF on its largest loop node. The clamp's gate and drain
are added as two capacitances, which counts its gate-drain overlap twice.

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

Printed by ``python3 -m rimos.source designs/ring3_sky130/sizing.json`` on 2026-12-26, on the committed
sizing (converter fingers of 2.03 µm, MRP at two fingers of 2/1.25 µm, MRC at 2.4/0.15 µm, MSR in the
bias) with the sizing tables that carry the schematic's diffusion. The command was run again after
the interface change and MSR, and only the charge table below changed, because the interfaces and
MSR draw no DC current from the bias. Branch currents at 1.8 V are in µA and half-range slopes in
%/V (low 1.62 to 1.80 V, high 1.80 to 1.98 V):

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
     - 8.180
     - 0.256
     - 0.123
     - 1.713
     - 19.369
     - 14.334
     - 11.792
     - 1.185
     - 0.771
     - 0.929
     - 0.648
   * - ss_cold
     - 4.706
     - 0.422
     - 0.310
     - 0.961
     - 21.011
     - 18.243
     - 6.701
     - 2.215
     - 1.632
     - 1.793
     - 1.322
   * - ss_hot
     - 8.858
     - 0.359
     - 0.153
     - 1.890
     - 15.771
     - 12.075
     - 12.882
     - 1.057
     - 0.662
     - 0.699
     - 0.509
   * - ff_cold
     - 7.676
     - 0.523
     - 0.297
     - 1.567
     - 22.394
     - 17.248
     - 10.996
     - 1.167
     - 0.690
     - 0.644
     - 0.393
   * - ff_hot
     - 11.907
     - 0.815
     - 0.267
     - 2.499
     - 29.862
     - 12.624
     - 17.347
     - 1.933
     - 0.767
     - 1.118
     - 0.500

The vcn branch (MPN) moves 3.0 to 6.0 %/V, but vcn itself moves only 3 to 6 mV over the supply
range, because MNN is a diode. The vbc branch moves 12 to 30 %/V, because MNK sits at a Vds of 0.14 to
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
     - 0.55, 15.5
     - 42, 0.202
     - 134, 0.092
     - 7.35, 3.36
     - 3.8, 15.3
     - 75
   * - ss_cold
     - 0.38, 39.7
     - 38, 0.392
     - 88.5, 0.24
     - 14.6, 2.95
     - 5.7, 18.2
     - 98
   * - ss_hot
     - 0.7, 11
     - 44.5, 0.175
     - 118, 0.095
     - 5.64, 4.05
     - 3.98, 13.3
     - 62
   * - ff_cold
     - 0.88, 10.4
     - 72.1, 0.126
     - 58.4, 0.223
     - 8.43, 3.12
     - 3.6, 17.7
     - 81
   * - ff_hot
     - 0.6, 9.55
     - 33.5, 0.172
     - 48.8, 0.172
     - 3.92, 4.35
     - 2.91, 13.7
     - 54

A single source at the pair's current would move 10 to 40 %/V, so the cascode is what keeps the copy
near 1 %/V. The pair's own resistance accounts for only 0.13 to 0.40 %/V of the stage copy, and the
rest comes from vbc tracking VDD through the vbc branch.

Charge on a loop node from 0 V to the clamp level, in fC, and the pushing it gives in %/V:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - node
     - pair
     - pair low
     - pair high
     - interface
     - interface low
     - interface high
   * - tt
     - 21.19
     - 1.660
     - 1.679
     - 1.362
     - 4.79
     - 0.017
     - 0.013
   * - ss_cold
     - 21.62
     - 1.771
     - 1.704
     - 1.406
     - 4.69
     - 0.052
     - 0.045
   * - ss_hot
     - 22.17
     - 1.769
     - 1.905
     - 1.479
     - 4.94
     - 0.005
     - 0.004
   * - ff_cold
     - 20.38
     - 1.533
     - 1.529
     - 1.259
     - 4.73
     - 0.032
     - 0.026
   * - ff_hot
     - 20.54
     - 1.502
     - 1.728
     - 1.326
     - 4.90
     - 0.009
     - 0.007

The pair's charge is 8 % of the node, but it is the only charge that faces VDD, and it gives 1.3 to
1.9 %/V. The interface's charge is about three times as large, but it hardly moves, because MRC
holds MRN's drain from vcn. Its largest slope, at ss_cold, fell from 0.057 %/V on the generated sizing
to 0.052 %/V with the new load and cascode (both printed on 2026-12-26).

Comparison with ngspice
-----------------------

``python3 -m rimos.source designs/ring3_sky130/sizing.json --compare`` ran the operating points of the
saturation table (``ring3_bias``, one ``ring3_stage`` with its input on VSS and one ``ring3_iface``) on
the xschem netlist of the same sizing on 2026-12-26, model first and ngspice second, in %/V. Run
again on the committed sizing with MSR (59 s), it printed every figure of the table unchanged:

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
     - 0.256, 0.408
     - 4.08, 4.22
     - 19.4, 22.3
     - 1.185, 1.413
     - 0.929, 1.005
   * - tt
     - high
     - 0.123, 0.195
     - 3.12, 3.20
     - 14.3, 14.6
     - 0.771, 0.836
     - 0.648, 0.641
   * - ss_cold
     - low
     - 0.422, 0.325
     - 3.69, 3.60
     - 21.0, 21.3
     - 2.215, 1.758
     - 1.793, 1.433
   * - ss_cold
     - high
     - 0.310, 0.227
     - 3.03, 2.94
     - 18.2, 18.4
     - 1.632, 1.326
     - 1.322, 1.099
   * - ss_hot
     - low
     - 0.359, 0.465
     - 5.19, 5.29
     - 15.8, 21.2
     - 1.057, 1.329
     - 0.699, 0.864
   * - ss_hot
     - high
     - 0.153, 0.179
     - 3.65, 3.68
     - 12.1, 12.3
     - 0.662, 0.686
     - 0.509, 0.506
   * - ff_cold
     - low
     - 0.523, 0.436
     - 4.00, 3.92
     - 22.4, 23.8
     - 1.167, 1.655
     - 0.644, 1.219
   * - ff_cold
     - high
     - 0.297, 0.248
     - 3.15, 3.10
     - 17.2, 17.5
     - 0.690, 1.082
     - 0.393, 0.833
   * - ff_hot
     - low
     - 0.815, 0.913
     - 6.02, 6.13
     - 29.9, 31.7
     - 1.933, 2.100
     - 1.118, 1.187
   * - ff_hot
     - high
     - 0.267, 0.224
     - 3.99, 3.95
     - 12.6, 12.8
     - 0.767, 0.740
     - 0.500, 0.516

Currents at 1.8 V agree within 0.6 %, and every node voltage within 12 mV (vns, read from the 2 µm
table for MNS) or 9 mV (the others). The slopes agree in sign and order at every corner. The
stage copy is within 8 % at tt and ff_hot, 19 % low at ss_hot, 20 to 25 % high at ss_cold and 47 to
53 % low at ff_cold, and the reference is 11 to 37 % off at every corner. These slopes are
differences of 0.02 to 0.5 % in a current, and they hang on each device's gds where Vds is near its
saturation voltage (MPS at 0.22 to 0.47 V, MNV at 0.21 to 0.41 V), which the 0.1 V grid resolves only
roughly.

``tests/test_source.py`` holds the stage copy at tt to ngspice within 35 % in each half, which a
factor of 2 either way or a wrong sign would fail, and the operating point at tt within 20 mV. It also
checks the output resistance of MPS against the table entry by hand, every limit of the tables from
both sides, and sizings with a device removed or garbled.
