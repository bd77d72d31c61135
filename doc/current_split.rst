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
     - the drain is on vbp, vbc, vcn or a bias net (xbias_su)
   * - Wiring and well
     - ``other_ua``
     - a capacitor terminal, or a bulk terminal

Magic writes the drain and source of a fet in either order, so "drain" means the diffusion terminal
that is not on VDD. A device on VDD that matches no rule stops the script with an error that names
it. A new internal net of the interface (xi1_q) is placed by its prefix. A device that a new port of
the interface joins to VDD, or a new bias net, needs a rule of its own.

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

The figures below were made on 2026-12-25 on the extracted netlist, before and after the interface
change of the design review table (section Interface trip margin). The "before" columns were made with
the code of commit 79abeb8 on the layout of the earlier sizing. The "after" columns were made on the
layout built from the sizing file of this commit. All currents are in µA.

.. list-table::
   :header-rows: 1

   * - Group
     - Figure
     - ff_hot, 1.98 V, before
     - ff_hot, 1.98 V, after
     - tt, 1.8 V, before
     - tt, 1.8 V, after
   * - Stage sources
     - ``stage_ua``
     - 34.591
     - 34.592
     - 23.494
     - 23.495
   * - Interface loads
     - ``iface_load_ua``
     - 23.360
     - 11.846
     - 14.619
     - 7.780
   * - Output inverters
     - ``out_inv_ua``
     - 37.405
     - 26.473
     - 13.470
     - 11.004
   * - of which load
     - ``out_load_ua``
     - 15.146
     - 13.181
     - 8.884
     - 7.626
   * - of which crowbar
     - ``out_crowbar_ua``
     - 15.236
     - 7.889
     - 1.069
     - 0.588
   * - of which own
     - ``out_own_ua``
     - 7.023
     - 5.403
     - 3.518
     - 2.791
   * - Bias
     - ``bias_ua``
     - 17.204
     - 17.203
     - 11.687
     - 11.687
   * - Wiring and well
     - ``other_ua``
     - 0.0003
     - 0.0003
     - -0.00002
     - 0.0002
   * - Block
     - ``total_ua``
     - 112.560
     - 90.115
     - 63.270
     - 53.966
   * - Supply source of the split run
     - ``idd_ua``
     - 112.560
     - 90.115
     - 63.270
     - 53.966
   * - tran bench
     - ``tran.idd_ua``
     - 112.561
     - 90.120
     - 63.273
     - 53.974
   * - Frequency of n1, split run (MHz)
     - ``freq_mhz``
     - 254.979
     - 221.9
     - 164.513
     - 141.21
   * - Frequency of n1, tran bench (MHz)
     - ``tran.freq_mhz``
     - 254.982
     - 221.93
     - 164.520
     - 141.25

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

Before the change both corners placed 80 meters on VDD (9 stage sources, 6 interface loads, 3 output
inverters, 6 bias devices and 56 wiring and well terminals) and 3 on VSS. After it they placed 74 on VDD (9, 3,
3, 6 and 53) and 3 on VSS, because MRP has one finger instead of two. These counts equal the fingers of the sizing
file: MPS has 3 fingers in each of 3 stages, MRP 1 (before, 2) in each of 3 interfaces, MOP 1 in each,
and the bias block has MPD with 2 fingers and MPN, MPM, MPB and MSP with 1.

The split run's ``idd_ua`` differs from the tran bench's by at most 0.015 % (tt, after the change).
Both runs take the same time points. The meters add 83 branches to the circuit's matrix, and the
solution moves within ngspice's tolerances.

Before the change, at ff_hot and 1.98 V, the output inverters drew the largest share, and their crowbar
current equalled their load current, where at tt it was an eighth of it. A scratch run showed why (the
tran bench's ``run.sp`` of the two runs above, with ``wrdata`` changed to write ``v(x1.xi1_r)``, not
committed). At ff_hot and 1.98 V the interface node r, which drives MOP and MON, spent 60 % of each
period between 10 % and 90 % of VDD (1.8 ns rise in a 3.9 ns period). It peaked at 1.81 V, 0.17 V
below VDD, which left MOP 0.17 V of source-gate voltage while MON was on. At tt, r spent 47 % of the
period there and peaked 0.02 V below VDD.

The change halves the interface loads (one MRP finger, one third of the stage current) and cuts the
crowbar current at ff_hot from 15.2 to 7.9 µA with a smaller r and a smaller output pfet (MOP at
0.42/0.15 µm). The block draws 90.1 µA at ff_hot and 1.98 V instead of 112.6 µA. The stage sources
and the bias are unchanged, and the frequency falls with the larger stage nfets (section Frequency after
extraction of the design review table).

After the resizing for the frequency row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block was then resized for 200 MHz at tt on the extracted netlist (design review table, section
Frequency after extraction). The converter MNV went from two to three fingers, so the reference, the
stage sources, the interface loads and every bias branch carry 1.5 times their current. The same split
commands, run on 2026-12-25 on the layout built from the sizing file of this commit, gave the table
below in µA. The tran bench figures at ff_hot are those of the whole sign-off run of the same
layout, and at tt those of ``signoff sim signoff/ring3_sky130.toml tran --corner tt``.

.. list-table::
   :header-rows: 1

   * - Group
     - Figure
     - ff_hot, 1.98 V
     - tt, 1.8 V
   * - Stage sources
     - ``stage_ua``
     - 51.432
     - 34.906
   * - Interface loads
     - ``iface_load_ua``
     - 17.759
     - 11.925
   * - Output inverters
     - ``out_inv_ua``
     - 27.334
     - 14.858
   * - of which load
     - ``out_load_ua``
     - 18.253
     - 10.656
   * - of which crowbar
     - ``out_crowbar_ua``
     - 1.875
     - 0.361
   * - of which own
     - ``out_own_ua``
     - 7.206
     - 3.841
   * - Bias
     - ``bias_ua``
     - 24.781
     - 16.882
   * - Block
     - ``total_ua``
     - 121.31
     - 78.571
   * - tran bench
     - ``tran.idd_ua``
     - 121.31
     - 78.572
   * - Frequency of n1, split run (MHz)
     - ``freq_mhz``
     - 307.29
     - 197.34

The crowbar current at ff_hot and 1.98 V is 1.9 µA against 7.9 µA before, with the output pfet MOP now
at 0.42/0.35 µm and the interface cascode MRC at 1.2/0.15 µm. The load term grew with the frequency.
The bias takes 20 % of the block's current at ff_hot.

Stage sources at the operating point
------------------------------------

The stage sources are cascoded, so their current should not depend on where the loop node is. Their
mean in the transient can therefore be checked against an operating point. ``--op`` runs the same
metered netlist at its DC operating point, with VDD held at its level from the start instead of the
ramp, and prints the stage meters of each stage::

    python3 -m rimos.split --op --netlist build/signoff/ring3_sky130.sim.split/spec/split/tt/cells.spice \
        --header build/signoff/ring3_sky130.sim.split/spec/split/tt/header.spice --dir build/split_op/tt

The ff_hot column was made with the same command on the folder ``ff_hot_vdd_1.98``, right after its
split run, since each ``signoff sim`` empties the folder first.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot, 1.98 V
     - tt, 1.8 V
   * - one stage at the operating point (``stage_op_ua_1``)
     - 11.5291
     - 7.82991
   * - three times one stage
     - 34.587
     - 23.490
   * - ``stage_ua`` of the transient
     - 34.591
     - 23.494
   * - difference
     - 0.012 %
     - 0.018 %

These are the figures before the change. After it, the same commands gave 34.588 µA against 34.592 µA
at ff_hot and 23.490 against 23.495 µA at tt.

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
