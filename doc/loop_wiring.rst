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

The three pairs sit close together above the bias (``floorplan.tcl``), and each loop wire is 8.195 µm
of metal4 with two bends and a via3 at each end (``build/ring3_sky130/layout.log`` of the committed
views, 2026-12-26). The pair cell is 12.765 by 9.910 µm. It grew from 8.71 to 9.91 µm in height when
MRC went from 1.2 to 2.4 µm on 2026-12-26, and the loop wires, 5.80 to 5.94 µm before, grew with it.

Split by what each node couples to
----------------------------------

The table comes from ``python3 -m rimos.wiring build/signoff/ring3_sky130/netlists/ring3_sky130.spice
--markdown``, run on 2026-12-26 on the extracted netlist of the cycle sign-off run (the whole
``signoff run signoff/ring3_sky130.toml`` of 2026-12-26 on the committed block, which ended in SIGNOFF
PASS). Bias nets are vbp, vbc, vcn and the bias cell's internal nets. A capacitor between two loop
nodes counts in full in both rows. The totals equal the caps bench of the same run
(``loop_cap_ff_1`` to ``loop_cap_ff_3`` in each corner's ``command.log`` under
``build/signoff/ring3_sky130/spec/caps/``), because both read the same capacitors. That run gave
6.2663 fF on the largest node for ``loop_wiring`` and a spread of 1.21 % for ``cap_balance``.

+------+--------+--------+--------+--------+--------+--------+--------+
| node | VSS    | VDD    | loop   | bias   | rest   | total  | caps   |
+======+========+========+========+========+========+========+========+
| n1   | 3.5143 | 0.6989 | 0.9065 | 0.3873 | 0.6845 | 6.1914 | 6.1914 |
+------+--------+--------+--------+--------+--------+--------+--------+
| n2   | 3.6908 | 0.6447 | 0.8891 | 0.3521 | 0.6685 | 6.2452 | 6.2452 |
+------+--------+--------+--------+--------+--------+--------+--------+
| n3   | 3.5745 | 0.6743 | 0.9848 | 0.3593 | 0.6734 | 6.2663 | 6.2663 |
+------+--------+--------+--------+--------+--------+--------+--------+

All figures are in fF. The largest partners within the rest are the interface's internal node m
(0.33 to 0.34 fF), whose bus runs over MRN's gate pads, and the stage's own cascode node x (0.30 to
0.31 fF, 0.24 to 0.25 fF before the stage cascode MPC went from 1.0 to 1.5 µm fingers).

In the resized sign-off run of 2026-12-25, before the taller pair cell, the nodes carried 6.16 to
6.17 fF with a spread of 0.28 %. The taller pair cell and its longer loop wires added 0.02 to 0.11 fF,
most of it to VSS and, on n3, to the other loop nodes. Before the resizing for the frequency row the
nodes carried 6.17 to 6.22 fF, and before the interface change 5.51 to 5.55 fF, with 0.14 to 0.15 fF
to m. MRN at six fingers of 0.84/0.2 µm is about twice as wide as three fingers of 1.68/0.15 µm, so
its gate straps are longer. Neither increase was split by layer.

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
cell just drawn, which is the longest of the three wires (8.195 µm, and the layout script's log gives
8.195 µm for each of them). The wire is 0.4 µm wide. A Manhattan wire of centre length L and width w
with square ends covers L w + w² and has a perimeter of 2 L + 4 w for any number of bends, so its
capacitance is::

    C = a (L w + w²) + p (2 L + 4 w)

with a and p the metal4 area and fringe capacitance to substrate, read from the extract section of
the kit's Magic tech file (style ngspice, nominal variant, 8.42 aF/µm² and 36.68 aF/µm). The tech
file gives via3 a contact resistance but no capacitance, and each via3 (0.32 µm square) lies inside
the wire's square end, so the vias add nothing. A lone two-bend metal4 wire of 5.94 by 0.4 µm, the
loop wire of the layout before the taller pair cell, drawn and extracted in Magic, carried 0.5158 fF,
the same as the formula (scratch run, not committed).

For the committed sizing ``python3 -m rimos.wire designs/ring3_sky130`` printed on 2026-12-26:

+---------------------------+--------+-----------+
| part                      | fF     | how       |
+===========================+========+===========+
| pair ``out``              | 3.6727 | extracted |
+---------------------------+--------+-----------+
| next pair ``in``          | 1.8551 | extracted |
+---------------------------+--------+-----------+
| loop wire, 8.195 x 0.4 µm | 0.6888 | computed  |
+---------------------------+--------+-----------+
| loop node                 | 6.2166 |           |
+---------------------------+--------+-----------+
| r                         | 1.8606 | extracted |
+---------------------------+--------+-----------+

The extracted block of the cycle sign-off run carries 6.2663 fF on its largest loop node, so the
estimate is 0.8 % low. Its r nodes carry 1.8649 to 1.8702 fF, 0.2 to 0.5 % above the estimate (sum
of the capacitors on each xi*_r net of the same netlist, scratch script of 2026-12-26, not committed).
The remaining 0.05 fF on the loop node is taken to come from what the pair alone does not see, which
is the neighbouring pairs, the bias, the other loop wires, and the pair cells under the loop wire's
legs, where its area capacitance goes to metal3 and metal1 rather than to the substrate. That
difference was not split. On the layout before the taller pair cell, flattening the block in Magic
without the trip through GDS gave 6.1927 fF, 0.3 % more than the sign-off's extraction, so the pair is
taken through GDS too.

``rimos.wire`` reads the pair's figures from ``designs/ring3_sky130/layout/pair_wiring.csv``, whose
first line names the command and the date that wrote it (2026-12-26 in this checkout). You write the
table again with:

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
review table, section Frequency after extraction). The present pair cell extracted alone carries
3.67 fF on its output net and 1.86 fF on its input net (section Estimate before layout), and the loop
wire and its vias add about 0.7 fF to each node.

Pairs in a row
--------------

The planted fault ``linear_layout`` (``tests/faults/linear_layout.patch``) places the three pairs
upright in a row, in loop order, with the return wire from the last pair's output rising above the
output pins and running back across the row on metal4. Magic's DRC and the sign-off's DRC and LVS pass
on that layout, and its loop wires are 9.98, 9.98 and 32.605 µm long (the fault's build log in the
cycle sign-off run). The cycle sign-off run built the fault on the committed block and caught it on
``cap_balance``. Its caps bench gave:

+------+---------+
| node | fF      |
+======+=========+
| n1   | 7.4996  |
+------+---------+
| n2   | 7.5048  |
+------+---------+
| n3   | 10.3713 |
+------+---------+

The spread is 38.29 % against the 5 % of ``cap_balance``, and the largest node is over the 8 fF of
``loop_wiring`` too. The nodes of the two short wires carry about 1.3 fF more than the triangle
(6.19 to 6.27 fF). That increase was not split by layer. A caps run of the fault on 2026-12-26, in a
scratch copy of the block before the taller pair cell, gave 7.611, 7.625 and 10.476 fF (37.6 %).
