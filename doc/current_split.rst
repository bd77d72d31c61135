Supply current split
====================

``ring3_sky130`` draws its supply current through four kinds of branch. The cascode source of each
stage (MPS) charges its loop node, the pfet load of each interface (MRP) pulls up the interface's
node r, the output inverters (MOP and MON) drive the outputs and their 10 fF loads, and the bias block
sets vbp, vbc and vcn. ``rimos.split`` measures how much of the block's mean supply current goes
through each group, on the extracted netlist, so that you can see what a change to one cell would
save.

How the current is split
------------------------

The script copies the extracted netlist and moves every device or capacitor terminal on VDD to a node
of its own, which a 0 V source (a meter) joins to VDD. Only the meters are left on VDD, so by KCL they
add up to the supply current at every time step. The pull-down nfet of each output inverter also gets
a meter, on its VSS terminal, for the crowbar figure.

The copy is then run with the stimulus of ``benches/tran.sp``, which the script reads from that file:
the VDD ramp, VCTRL, 10 fF on each output, 300 ns in 20 ps steps. Each meter is averaged over the
whole periods of n1 from 100 ns, in the window that ``rimos.measure tran`` takes for ``idd_ua``.

Groups
~~~~~~

The extracted netlist is flat, and its nets keep the instance prefix (xs1_x, xi2_r, xbias_vns). A
meter is placed in a group by the nets of the device's other terminals. Bulk terminals and capacitor
terminals go to the wiring and well group. The rules below are then tried in order, and the first
that matches places the device. They are the ``RULES`` table in ``rimos/split.py``.

.. list-table::
   :header-rows: 1

   * - Group
     - Figure
     - Placed when
   * - Output inverters
     - ``out_inv_ua``
     - any terminal of the device is on a net that starts with OUT (OUT1, OUT2, OUT3)
   * - Stage sources
     - ``stage_ua``
     - the device is a pfet and its drain is on a stage net (xs1_x)
   * - Interface loads
     - ``iface_load_ua``
     - the device is a pfet and its drain is on an interface net (xi1_r, or any other xi*_*)
   * - Bias
     - ``bias_ua``
     - the drain is on vbp, vbc, vcn or a bias net (xbias_su), or the device is a MOS capacitor and its
       gate is on one of these nets
   * - Wiring and well
     - ``other_ua``
     - a capacitor terminal, or a bulk terminal

Magic writes the drain and source of a fet in either order, so "drain" means the diffusion terminal
that is not on VDD. A MOS capacitor is a fet whose drain and source are both on VDD, such as the
start-up capacitor MSR of the bias. Only its gate net is read, and only the bias rule reads it. A
device on VDD that matches no rule stops the script with an error that names it, and so does a MOS
capacitor whose gate is not on a bias net. A new internal net of the interface (xi1_q) is placed by
its prefix. A device that a new port of the interface joins to VDD, or a new bias net, needs a rule of
its own.

The wiring and well group carries charge that flows in and out again, and junction leakage, so its
mean is near zero. It is printed all the same, so that a device which lands in it by mistake shows.

Output inverters
~~~~~~~~~~~~~~~~

``out_inv_ua`` is split into three parts:

.. list-table::
   :header-rows: 1

   * - Figure
     - Part
   * - ``out_load_ua``
     - C·VDD·f for the output loads of the tran bench (3 × 10 fF), with VDD the median supply in the
       window and f the frequency of n1
   * - ``out_crowbar_ua``
     - for each output, the mean of min(\|I_p\|, \|I_n\|) over the window, where I_p is the current of
       the pull-up's VDD meter and I_n that of the pull-down's VSS meter, summed over the three outputs
   * - ``out_own_ua``
     - the rest of ``out_inv_ua``, mostly the charge of the inverter's own drains and of the output
       wiring

Checks
~~~~~~

``total_ua`` is the sum of the five groups and ``idd_ua`` the mean of the supply source itself. The
script exits non-zero when they differ by more than 0.1 % of ``idd_ua``, and also when:

- a line of the netlist cannot be parsed, or the netlist is missing or not flat,
- a device on VDD matches no rule, or an output has no metered pull-up or pull-down,
- ngspice fails, prints an error or runs past 600 s,
- a meter is missing from the waveforms,
- n1 gives fewer than 10 whole periods in the window. This is the limit of ``rimos.measure``, whose
  window the split takes.

Running the split
-----------------

The split is the ``split`` bench of ``signoff/ring3_sky130.toml``. You run it at one corner with::

    signoff sim signoff/ring3_sky130.toml split --corner tt

Without ``--corner`` it runs at all five corners. ``signoff run`` does not run it, because no row of
the specification names it (the run notes "not run, as no row uses them: split"). One corner takes
about 9 s of ngspice. All five corners took 28 s of wall time on 2 cores, with
``taskset -c 4-5 signoff sim signoff/ring3_sky130.toml split`` on 2026-12-25. The script needs the
flat netlist of an extraction, so it stops with an error under ``--schematic``.

Each run folder holds:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``split_cells.spice``
     - the extracted netlist with its meters
   * - ``meters.txt``
     - every meter with its element, terminal, group and the net that placed it
   * - ``split.sp``, ``split.log``
     - the deck and the ngspice log
   * - ``split.txt``
     - the waveforms of every meter (about 24 MB)

You can also run the script outside signoff, on a netlist and a model header of your choice::

    python3 -m rimos.split --netlist NETLIST --header HEADER --dir FOLDER

The header must hold the models, ``.temp`` and the parameters vdd and vctrl, as the ``header.spice``
of a signoff run folder does. When ``SPICE_USERINIT_DIR`` is not set, the script writes signoff's
start-up file into the folder, so that ngspice runs with ``ngbehavior=hsa`` as in sign-off.

Figures of the design
---------------------

The figures below were made on 2026-12-26 on the extracted netlist of the layout built from the sizing
file of this commit. The load MRP of each interface has two fingers of 2/1.25 µm and is sized for 0.53
of the stage current, the cascode MRC is 2.4/0.15 µm and the output pfet MOP is 0.42/0.25 µm. The bias
contains the start-up capacitor MSR, a pfet of two fingers of 4/4 µm with its gate on su and its drain,
source and body on VDD. All currents are in µA.

.. list-table::
   :header-rows: 1

   * - Group
     - Figure
     - ff_hot, 1.98 V
     - tt, 1.8 V
   * - Stage sources
     - ``stage_ua``
     - 52.250
     - 35.500
   * - Interface loads
     - ``iface_load_ua``
     - 26.862
     - 17.169
   * - Output inverters
     - ``out_inv_ua``
     - 27.989
     - 15.164
   * - of which load
     - ``out_load_ua``
     - 18.486
     - 10.806
   * - of which crowbar
     - ``out_crowbar_ua``
     - 2.232
     - 0.356
   * - of which own
     - ``out_own_ua``
     - 7.271
     - 4.002
   * - Bias
     - ``bias_ua``
     - 25.138
     - 17.146
   * - Wiring and well
     - ``other_ua``
     - 0.0004
     - -0.00007
   * - Block
     - ``total_ua``
     - 132.240
     - 84.979
   * - Supply source of the split run
     - ``idd_ua``
     - 132.240
     - 84.979
   * - tran bench
     - ``tran.idd_ua``
     - 132.248
     - 84.990
   * - Frequency of n1, split run (MHz)
     - ``freq_mhz``
     - 311.221
     - 200.103
   * - Frequency of n1, tran bench (MHz)
     - ``tran.freq_mhz``
     - 311.238
     - 200.127

The columns were made by these commands, each from the project's root:

.. list-table::
   :header-rows: 1

   * - Column
     - Split
     - tran bench
   * - ff_hot, 1.98 V
     - ``signoff sim signoff/ring3_sky130.toml split --corner ff_hot --at vdd=1.98``
     - ``signoff sim signoff/ring3_sky130.toml tran --corner ff_hot --at vdd=1.98``
   * - tt, 1.8 V
     - ``signoff sim signoff/ring3_sky130.toml split --corner tt``
     - ``signoff sim signoff/ring3_sky130.toml tran --corner tt`` (the run at tt itself, not its vdd
       points)

Note that the tran bench at ff_hot exits with 1, because ``signoff sim`` also judges the frequency row
there and prints it as missed (311.238 MHz against 180 to 220 MHz), although sign-off holds that row at
tt only. Its figures are read all the same. Both tran runs also print the duty-cycle row as missed
(65.082 % at ff_hot and 57.787 % at tt against 45 to 55 %). That row is a stretch row and does not set
the exit status, as the tt run shows by exiting with 0. The supply currents of both tran runs and the
frequency at tt equal those of the sign-off run of 2026-12-26 (``signoff run
signoff/ring3_sky130.toml``, verdict PASS), whose extracted netlist differs from the split runs' only
in its title line.

Both corners placed 86 meters on VDD (9 stage sources, 6 interface loads, 3 output inverters, 10 bias
terminals and 58 wiring and well terminals) and 3 on VSS. These counts follow from the fingers of the
sizing file. MPS has 3 fingers in each of 3 stages, MRP 2 in each of 3 interfaces and MOP 1 in each. In
the bias, MPD has 2 fingers and MPN, MPM, MPB and MSP have 1, and each of these fingers has one meter,
placed by its drain net. MSR has 2 fingers, and each finger has two bias meters, on its drain and its
source, placed by the gate net xbias_su. Its body meters are in the wiring and well group. MSR carries
no DC current. In the tt split run its four drain and source meters add up to 15 pA (the means of their
columns of ``split.txt`` over the split's window, read with the functions of ``rimos.split`` in a
scratch script that is not committed).

The split run's ``idd_ua`` differs from the tran bench's by at most 0.013 % (tt). Both runs take the
same time points. The meters add 89 branches to the circuit's matrix, and the solution moves within
ngspice's tolerances.

The interface loads take 20 % of the block's current at ff_hot and 1.98 V and at tt. One interface load
carries 51 % of one stage source's current at ff_hot (8.954 against 17.417 µA) and 48 % at tt. The
crowbar current of the output inverters is 2.2 µA at ff_hot, about an eighth of their load current, and
the bias takes 19 % of the block's current there.

Earlier sizings were measured with the same split commands on their own layouts on 2026-12-25:

- Before the interface change of the design review table (section Interface trip margin), the block
  drew 112.560 µA at ff_hot and 1.98 V and 63.270 µA at tt (code of commit 79abeb8).
- After the interface change (one MRP finger, MOP at 0.42/0.15 µm), it drew 90.115 and 53.966 µA.
- After the resizing for the frequency row (MNV at three fingers, MRC at 1.2/0.15 µm, MOP at
  0.42/0.35 µm), it drew 121.31 and 78.571 µA, of which the interface loads took 17.759 and 11.925 µA.

Against that last sizing the interface loads grew by 9.1 µA at ff_hot and 5.2 µA at tt, most of the
block's increase of 10.9 and 6.4 µA.

Stage sources at the operating point
------------------------------------

The stage sources are cascoded, so their current should not depend on where the loop node is. Their
mean in the transient can therefore be checked against an operating point. ``--op`` runs the same
metered netlist at its DC operating point, with VDD held at its level from the start instead of the
ramp, and prints the stage meters of each stage::

    python3 -m rimos.split --op --netlist build/signoff/ring3_sky130.sim.split/spec/split/tt/cells.spice \
        --header build/signoff/ring3_sky130.sim.split/spec/split/tt/header.spice --dir build/split_op/tt

The ff_hot column was made with the same command on the folder ``ff_hot_vdd_1.98``, right after its
split run, since each ``signoff sim`` empties the folder first. Both columns were made on 2026-12-26 on
the split runs of the table above.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot, 1.98 V
     - tt, 1.8 V
   * - one stage at the operating point (``stage_op_ua_1``)
     - 17.413
     - 11.8299
   * - three stages at the operating point (``stage_op_ua``)
     - 52.2391
     - 35.4896
   * - ``stage_ua`` of the transient
     - 52.2499
     - 35.4997
   * - difference
     - 0.021 %
     - 0.028 %

On 2026-12-25 the same commands gave 34.587 against 34.591 µA at ff_hot and 23.490 against 23.494 µA
at tt before the interface change, and 34.588 against 34.592 µA and 23.490 against 23.495 µA after it.

The three stages give the same operating-point current to six digits. The two methods share the
netlist copy and the grouping rules, so the comparison checks the averaging window and the claim that
the stage current does not move with the loop node. It does not check the rules, which the finger
counts above do.

Refilling the tables
--------------------

After a sizing change, build the views with ``make views``, run the four ``signoff sim`` commands and
the two ``--op`` commands above, and replace the columns, the commit and the date. Read ``meters.txt``
of each split run first. Every device on VDD must stand in its group, and the counts must match the
sizing file. If a device matches no rule, the script stops with its name and nets, and a row is added
to ``RULES``.
