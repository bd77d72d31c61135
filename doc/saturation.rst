Saturation table
================

Every bias and source device of ``ring3_sky130`` must stay at least 50 mV above its Vds,sat at the two
headroom corners: ss, -40 °C, VDD 1.62 V, where the pfet diodes need the most voltage, and ff, 125 °C,
VDD 1.98 V, where the converter carries the most current. The table below was printed by::

   python3 -m rimos.saturation designs/ring3_sky130/sizing.json build/ring3_sky130/ring3_sky130.spice

on the xschem netlist of the committed sizing on 2026-12-25, after the stage nfets went to 0.2 µm and the
interface was resized (``make saturation`` runs the same command). Each point is
an ngspice operating point of the bias cell, one stage and one interface stage. The stage input is held
at VSS, so the clamp carries the whole source current and the loop node sits at the clamp level, which
is the state in which the source pair has the least headroom. The start-up devices (MSP, MSN, MSK, MSC)
are switches and are left out. The interface load MRP is checked with its input at the clamp level.

The currents are those of the pfet diode MPD (reference), the stage source MPS and the vbc diode MPB at
0.9, 1.0 and 1.1 times the nominal supply, with the two half-range slopes of each. The vbc branch moves
by 14 to 39 %/V because its sink MNK sees VDD across it, but vbc only sets the cascode gate, and the stage
current that it feeds moves by 1.4 %/V or less.

.. code-block:: text

   saturation at ss_cold (ss, -40 C, VDD 1.62 V)
     loop node at the clamp level: 0.827 V
     cell         device  |Vds| V Vds,sat V  margin V
     ring3_bias   MNV       0.226     0.119     0.107
     ring3_bias   MNC       0.171     0.048     0.124
     ring3_bias   MPD       1.221     0.134     1.087
     ring3_bias   MPN       0.700     0.134     0.566
     ring3_bias   MNN       0.918     0.246     0.672
     ring3_bias   MPM       1.008     0.117     0.891
     ring3_bias   MNS       0.611     0.042     0.569
     ring3_bias   MNK       0.217     0.042     0.174
     ring3_bias   MPB       1.401     0.345     1.056
     ring3_stage  MPS       0.223     0.134     0.089
     ring3_stage  MPC       0.567     0.124     0.444
     ring3_iface  MRP       1.603     0.134     1.469
     currents over VDD (1.62, 1.80, 1.98 V), uA, and half-range slopes, %/V
     reference      3.101   3.103   3.104     0.25   0.19
     stage          4.430   4.440   4.448     1.26   0.99
     vbc branch     0.589   0.613   0.635    22.01  19.69
   saturation at ff_hot (ff, 125 C, VDD 1.98 V)
     loop node at the clamp level: 0.739 V
     cell         device  |Vds| V Vds,sat V  margin V
     ring3_bias   MNV       0.423     0.272     0.152
     ring3_bias   MNC       0.493     0.098     0.395
     ring3_bias   MPD       1.061     0.255     0.806
     ring3_bias   MPN       0.919     0.255     0.665
     ring3_bias   MNN       1.055     0.519     0.536
     ring3_bias   MPM       1.478     0.237     1.241
     ring3_bias   MNS       0.501     0.091     0.410
     ring3_bias   MNK       0.430     0.091     0.339
     ring3_bias   MPB       1.545     0.665     0.880
     ring3_stage  MPS       0.533     0.255     0.278
     ring3_stage  MPC       0.701     0.227     0.474
     ring3_iface  MRP       1.960     0.255     1.705
     currents over VDD (1.62, 1.80, 1.98 V), uA, and half-range slopes, %/V
     reference      7.828   7.833   7.835     0.33   0.18
     stage         11.478  11.506  11.518     1.34   0.57
     vbc branch     1.494   1.608   1.649    39.34  14.12
   saturation: every checked device at least 50 mV above Vds,sat

``tests/test_saturation.py`` runs the same command and fails when any device is less than 50 mV above
Vds,sat at either corner.
