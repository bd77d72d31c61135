Saturation table
================

Every bias and source device of ``ring3_sky130`` must stay at least 50 mV above its Vds,sat at the two
headroom corners: ss, -40 °C, VDD 1.62 V, where the pfet diodes need the most voltage, and ff, 125 °C,
VDD 1.98 V, where the converter carries the most current. The table below was printed on 2026-12-26 by
``make saturation``, which runs::

   python3 -m rimos.saturation designs/ring3_sky130/sizing.json build/ring3_sky130/ring3_sky130.spice

on the xschem netlist of the committed sizing. That sizing has the interface resized so that r rises to
VDD within the loop node's low time at 125 °C and 1.98 V, and the start-up capacitor MSR in the bias.
``rimos size --saturation`` prints the same table on a netlist of its own as it writes the sizing
(``make size``, sizing document). Each point is an ngspice operating point of the bias cell, one stage
and one interface stage. The stage input is held at VSS, so the clamp carries the whole source current
and the loop node sits at the clamp level, which is the state in which the source pair has the least
headroom. The interface load MRP is checked with its input at the clamp level.

Some devices of the bias are left out. The start-up switches (MSP, MSN, MSK, MSC) sit in triode or
cut-off once the bias runs. A device whose drain is on its source is a MOS capacitor, which carries no
DC current and has no saturation to keep. In this sizing that is the start-up capacitor MSR (drain,
source and body on VDD, gate on su).

The currents are those of the pfet diode MPD (reference), the stage source MPS and the vbc diode MPB at
0.9, 1.0 and 1.1 times the nominal supply, with the two half-range slopes of each. The vbc branch moves
by 13 to 32 %/V because its sink MNK sees VDD across it. vbc only sets the cascode gate, and the stage
current moves by 1.76 %/V at ss, -40 °C and 2.10 %/V at ff, 125 °C in the lower half-range, where MPS
keeps 57 mV of margin at ss, -40 °C, 1.62 V. The pushing budget document compares these slopes with
their lines.

.. code-block:: text

   saturation at ss_cold (ss, -40 C, VDD 1.62 V)
     loop node at the clamp level: 0.853 V
     cell         device  |Vds| V Vds,sat V  margin V
     ring3_bias   MNV       0.210     0.119     0.092
     ring3_bias   MNC       0.152     0.053     0.099
     ring3_bias   MPD       1.256     0.161     1.095
     ring3_bias   MPN       0.701     0.161     0.540
     ring3_bias   MNN       0.916     0.241     0.675
     ring3_bias   MPM       0.991     0.143     0.848
     ring3_bias   MNS       0.628     0.047     0.581
     ring3_bias   MNK       0.203     0.047     0.156
     ring3_bias   MPB       1.415     0.305     1.111
     ring3_stage  MPS       0.218     0.161     0.057
     ring3_stage  MPC       0.547     0.122     0.424
     ring3_iface  MRP       1.605     0.154     1.451
     currents over VDD (1.62, 1.80, 1.98 V), uA, and half-range slopes, %/V
     reference      4.720   4.722   4.724     0.33   0.23
     stage          6.688   6.710   6.726     1.76   1.33
     vbc branch     0.929   0.966   0.998    21.32  18.43
   saturation at ff_hot (ff, 125 C, VDD 1.98 V)
     loop node at the clamp level: 0.785 V
     cell         device  |Vds| V Vds,sat V  margin V
     ring3_bias   MNV       0.415     0.272     0.143
     ring3_bias   MNC       0.435     0.112     0.323
     ring3_bias   MPD       1.127     0.307     0.819
     ring3_bias   MPN       0.902     0.307     0.595
     ring3_bias   MNN       1.072     0.515     0.557
     ring3_bias   MPM       1.450     0.288     1.162
     ring3_bias   MNS       0.528     0.104     0.424
     ring3_bias   MNK       0.463     0.104     0.359
     ring3_bias   MPB       1.513     0.628     0.885
     ring3_stage  MPS       0.481     0.308     0.174
     ring3_stage  MPC       0.707     0.229     0.477
     ring3_iface  MRP       1.958     0.300     1.658
     currents over VDD (1.62, 1.80, 1.98 V), uA, and half-range slopes, %/V
     reference     11.898  11.918  11.922     0.91   0.22
     stage         17.304  17.369  17.392     2.10   0.74
     vbc branch     2.359   2.502   2.560    31.72  12.80
   saturation: every checked device at least 50 mV above Vds,sat

``tests/test_saturation.py`` runs the same command and fails when any device is less than 50 mV above
Vds,sat at either corner.
