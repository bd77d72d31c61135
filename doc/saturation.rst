Saturation table
================

Every bias and source device of ``ring3_sky130`` must stay at least 50 mV above its Vds,sat at the two
headroom corners: ss, -40 °C, VDD 1.62 V, where the pfet diodes need the most voltage, and ff, 125 °C,
VDD 1.98 V, where the converter carries the most current. The table below was printed by::

   python3 -m rimos.saturation designs/ring3_sky130/sizing.json build/ring3_sky130/ring3_sky130.spice

on the xschem netlist of the committed sizing on 2026-12-25, after the bias, stage cascode and interface
were resized for the frequency row (``make saturation`` runs the same command). ``rimos size
--saturation`` prints the same table on a netlist of its own as it writes the sizing (``make size``,
sizing document). Each point is
an ngspice operating point of the bias cell, one stage and one interface stage. The stage input is held
at VSS, so the clamp carries the whole source current and the loop node sits at the clamp level, which
is the state in which the source pair has the least headroom. The start-up devices (MSP, MSN, MSK, MSC)
are switches and are left out. The interface load MRP is checked with its input at the clamp level.

The currents are those of the pfet diode MPD (reference), the stage source MPS and the vbc diode MPB at
0.9, 1.0 and 1.1 times the nominal supply, with the two half-range slopes of each. The vbc branch moves
by 13 to 30 %/V because its sink MNK sees VDD across it. vbc only sets the cascode gate, and the stage
current moves by 1.76 %/V at ss, -40 °C and 1.95 %/V at ff, 125 °C in the lower half-range, where MPS
keeps 56 mV of margin at ss, -40 °C, 1.62 V. The pushing budget document compares these slopes with
their lines.

.. code-block:: text

   saturation at ss_cold (ss, -40 C, VDD 1.62 V)
     loop node at the clamp level: 0.852 V
     cell         device  |Vds| V Vds,sat V  margin V
     ring3_bias   MNV       0.209     0.119     0.090
     ring3_bias   MNC       0.155     0.053     0.103
     ring3_bias   MPD       1.254     0.160     1.094
     ring3_bias   MPN       0.704     0.160     0.544
     ring3_bias   MNN       0.914     0.239     0.675
     ring3_bias   MPM       0.992     0.142     0.850
     ring3_bias   MNS       0.627     0.047     0.580
     ring3_bias   MNK       0.207     0.047     0.160
     ring3_bias   MPB       1.412     0.302     1.110
     ring3_stage  MPS       0.216     0.160     0.056
     ring3_stage  MPC       0.550     0.121     0.428
     ring3_iface  MRP       1.602     0.160     1.442
     currents over VDD (1.62, 1.80, 1.98 V), uA, and half-range slopes, %/V
     reference      4.635   4.638   4.640     0.33   0.23
     stage          6.567   6.588   6.603     1.76   1.34
     vbc branch     0.912   0.948   0.979    21.26  18.47
   saturation at ff_hot (ff, 125 C, VDD 1.98 V)
     loop node at the clamp level: 0.783 V
     cell         device  |Vds| V Vds,sat V  margin V
     ring3_bias   MNV       0.411     0.272     0.139
     ring3_bias   MNC       0.441     0.111     0.330
     ring3_bias   MPD       1.124     0.305     0.819
     ring3_bias   MPN       0.907     0.305     0.602
     ring3_bias   MNN       1.067     0.511     0.556
     ring3_bias   MPM       1.451     0.286     1.166
     ring3_bias   MNS       0.527     0.104     0.424
     ring3_bias   MNK       0.469     0.104     0.365
     ring3_bias   MPB       1.508     0.623     0.884
     ring3_stage  MPS       0.478     0.305     0.173
     ring3_stage  MPC       0.712     0.228     0.484
     ring3_iface  MRP       1.958     0.305     1.653
     currents over VDD (1.62, 1.80, 1.98 V), uA, and half-range slopes, %/V
     reference     11.715  11.732  11.737     0.83   0.23
     stage         17.038  17.098  17.121     1.95   0.74
     vbc branch     2.332   2.464   2.520    29.70  12.67
   saturation: every checked device at least 50 mV above Vds,sat

``tests/test_saturation.py`` runs the same command and fails when any device is less than 50 mV above
Vds,sat at either corner.
