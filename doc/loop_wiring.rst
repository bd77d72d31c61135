Loop-node wiring
================

Each loop node of ``ring3_sky130`` (n1, n2, n3) joins the drains of the stage's cascode MPC, its
discharge device MD and its clamp MCL, the gates of MCL and of the interface input MRN, the metal4 loop
wire, and the gate of the next stage's MD. Its wiring capacitance adds to the device capacitance that
sets the stage delay, so the layout keeps it short. The specification's ``cap_balance`` row holds the
three nodes within 5 % of one another, and the project's own ``loop_wiring`` row holds the largest at
8 fF or less.

How the layout keeps it small
-----------------------------

The pair cell (``designs/ring3_sky130/layout/pair.tcl``) draws the stage and interface devices with
the kit's Magic device generators and places them in a fixed arrangement, computed from the generated
geometry and the design rules:

- MPC sits over MD, and the output bus runs on metal1 over MD's top gate pads, between the two. MD's
  drains rise to it and MPC's drains drop onto it, each on a short metal1 stub.
- MCL sits next to MD. Its gate and drain are joined on li, and the same li strap runs on to MRN's gate
  pads round MRN's left side.
- The VDD and VSS taps are strips along the top and bottom edges of the cell, so no loop-node metal
  of the cell crosses a tap. The metal4 loop wires of the top cell were not checked against the taps.
- MD's gate pads are strapped on li along both sides of the device and joined round its left end,
  where the input pin sits. The short fingers (0.84 µm wide) take their gate contacts alternately at
  the top and the bottom, so both straps are needed.
- MRN's drains rise to a metal1 bus over its top gate pads, as MD's do, which drops onto MRC's source
  past MRN's last source column.
- The six port bars (VDD, VSS, vbp, vbc, vcn, the output) run on metal3 over the interface half only.

The sizes that this arrangement can draw, and the rules that refuse the others, are given in Pair cell
sizes.

The three pairs sit close together above the bias (``floorplan.tcl``), and each loop wire is 5.80 to
5.94 µm of metal4 with two bends and a via3 at each end (the layout script's log of this commit).

Split by what each node couples to
----------------------------------

The table comes from ``python3 -m rimos.wiring build/signoff/ring3_sky130.sim.caps/netlists/ring3_sky130.spice
--markdown`` on the extracted netlist of ``signoff sim signoff/ring3_sky130.toml caps``, run on
2026-12-25 on the layout of this commit, after the bias, stage cascode and interface were resized for
the frequency row. Bias nets are vbp, vbc, vcn and the bias cell's internal nets. A capacitor between
two loop nodes counts in full in both rows. The totals equal the caps bench of the same run
(``loop_cap_ff_1`` to ``loop_cap_ff_3``), because both read the same capacitors. The whole sign-off run of
the same layout gave the same caps figures (6.1737 fF on the largest node, 0.28 % spread).

+------+--------+--------+--------+--------+--------+--------+--------+
| node | VSS    | VDD    | loop   | bias   | rest   | total  | caps   |
+======+========+========+========+========+========+========+========+
| n1   | 3.5057 | 0.7032 | 0.9010 | 0.3834 | 0.6803 | 6.1737 | 6.1737 |
+------+--------+--------+--------+--------+--------+--------+--------+
| n2   | 3.5946 | 0.6512 | 0.8926 | 0.3552 | 0.6671 | 6.1606 | 6.1606 |
+------+--------+--------+--------+--------+--------+--------+--------+
| n3   | 3.5114 | 0.6858 | 0.9286 | 0.3598 | 0.6710 | 6.1565 | 6.1565 |
+------+--------+--------+--------+--------+--------+--------+--------+

All figures are in fF. The largest partners within the rest are the interface's internal node m
(0.33 fF), whose bus now runs over MRN's gate pads, and the stage's own cascode node x (0.30 to
0.31 fF, 0.24 to 0.25 fF before the stage cascode MPC went from 1.0 to 1.5 µm fingers). Before the
resizing the nodes carried 6.17 to 6.22 fF, and before the interface change 5.51 to 5.55 fF, with
0.14 to 0.15 fF to m.
MRN at six fingers of 0.84/0.2 µm is about twice as wide as three fingers of 1.68/0.15 µm, so its gate
straps are longer. The 0.7 fF increase was not split by layer.

Most of the wiring goes to VSS: poly, li and metal1 over the substrate and beside the VSS rail and
drops. The coupling to the other two loop nodes comes mostly from inside MD, where the li of each drain
contact runs beside the poly fingers of the next node's gate.

Estimate before layout
----------------------

The sizing sets the stage current before the block is drawn, so it takes the loop-node wiring from
``python3 -m rimos.wire designs/ring3_sky130``. A loop node is estimated as the pair cell's output net
``out``, the next pair's input net ``in`` and the metal4 loop wire between them. The restoring node r
is the pair's own net alone. The two pair nets and r are extracted, and the loop wire is computed.

The pair cell is drawn alone by the same procedures as in the block and extracted as the sign-off
extracts the block: flattened, written to GDS and read back, then ``extract all`` and ``ext2spice``
with ``cthresh 0``. Each net's figure is the sum of every capacitor with that net on exactly one
terminal. A capacitor between ``out`` and ``in`` of the same pair counts in both, as it does in the
block, where it joins two loop nodes. The net r has no label in the pair, so it is found as the only
net on the gates of both an nfet and a pfet (MON and MOP).

The loop wire's length is the target that ``cluster_place`` in ``floorplan.tcl`` finds for the pair
cell just drawn, which is the longest of the three wires (5.94 µm, against 5.93, 5.94 and 5.795 µm in
the layout script's log). The wire is 0.4 µm wide. A Manhattan wire of centre length L and width w
with square ends covers L w + w² and has a perimeter of 2 L + 4 w for any number of bends, so its
capacitance is::

    C = a (L w + w²) + p (2 L + 4 w)

with a and p the metal4 area and fringe capacitance to substrate, read from the extract section of
the kit's Magic tech file (style ngspice, nominal variant, 8.42 aF/µm² and 36.68 aF/µm). The tech
file gives via3 a contact resistance but no capacitance, and each via3 (0.32 µm square) lies inside
the wire's square end, so the vias add nothing. A lone two-bend metal4 wire of 5.94 by 0.4 µm, drawn
and extracted in Magic, carried 0.5158 fF, the same as the formula (scratch run, not committed).

For the committed sizing the estimate is:

+--------------------------+--------+-----------+
| part                     | fF     | how       |
+==========================+========+===========+
| pair ``out``             | 3.7241 | extracted |
+--------------------------+--------+-----------+
| next pair ``in``         | 1.8951 | extracted |
+--------------------------+--------+-----------+
| loop wire, 5.94 x 0.4 µm | 0.5158 | computed  |
+--------------------------+--------+-----------+
| loop node                | 6.1350 |           |
+--------------------------+--------+-----------+
| r                        | 1.6350 | extracted |
+--------------------------+--------+-----------+

The extracted block carries 6.1737 fF on its largest loop node, so the estimate is 0.6 % low. Its r
nodes carry 1.6366 to 1.6447 fF, 0.1 to 0.6 % above the estimate. The remaining 0.04 fF on the loop
node is taken to come from what the pair alone does not see, which is the neighbouring pairs, the
bias, the other loop wires, and the pair cells under the loop wire's legs, where its area
capacitance goes to metal3 and metal1 rather than to the substrate. That difference was not split. Flattening the block in Magic without the
trip through GDS gives 6.1927 fF, 0.3 % more than the sign-off's extraction, so the pair is taken
through GDS too.

The table was made with these commands, run on 2026-12-26 on the sizing of this commit:

.. code-block:: sh

    make views
    python3 designs/ring3_sky130/layout/pair_wiring.py
    python3 -m rimos.wire designs/ring3_sky130

The second command runs ``designs/ring3_sky130/layout/pair_wiring.tcl`` in Magic on
``build/ring3_sky130/sizing.tcl``, writes the pair's extracted netlist under
``build/ring3_sky130/pair_wiring/``, runs ``signoff sim signoff/ring3_sky130.toml caps --corner tt``
for the block's figure, and writes ``designs/ring3_sky130/layout/pair_wiring.csv``. It takes about
2 s. After a change to the sizing, the pair cell or the floorplan, you run it again and commit the
table. ``tests/test_wire.py`` holds the estimate within 5 % of a fresh caps bench where the views are
built, and of the table's own block figure elsewhere.

Against the first layout
------------------------

The first layout placed the pairs round the bias, with 46.1 µm loop wires on metal4 and a pair cell
wired by a channel router. Its loop nodes carried 12.9 to 13.3 fF of wiring, of which about 4.3 fF was
the loop wire, 5.6 fF the output net inside the pair and 2.5 fF MD's gate poly and straps (design
review table, section Frequency after extraction). The new pair cell extracted alone carries 3.72 fF
on its output net and 1.90 fF on its input net (section Estimate before layout), so the loop wire and
its vias now add about 0.55 fF to each node.

Pairs in a row
--------------

The planted fault ``linear_layout`` (``tests/faults/linear_layout.patch``) places the three pairs
upright in a row, in loop order, with the return wire from the last pair's output rising above the
output pins and running back across the row on metal4. Magic's DRC and the sign-off's DRC and LVS pass
on that layout, and its loop wires are 9.98, 9.98 and 32.61 µm long. The caps bench of
``signoff sim signoff/ring3_sky130.toml caps --corner tt --samples 0``, run on 2026-12-26 in a scratch
copy of this commit with the patch applied, gave:

+------+--------+
| node | fF     |
+======+========+
| n1   | 7.611  |
+------+--------+
| n2   | 7.625  |
+------+--------+
| n3   | 10.476 |
+------+--------+

The spread is 37.6 % against the 5 % of ``cap_balance``, and the largest node is over the 8 fF of
``loop_wiring`` too. The whole sign-off run of 2026-12-26 caught the fault on ``cap_balance`` at 37.64 %.
The nodes of the two short wires carry about 1.44 fF more than in the triangle (6.17 fF). That
increase was not split by layer.
