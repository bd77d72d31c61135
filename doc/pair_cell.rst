Pair cell sizes
===============

The pair cell ``ring3_pair`` draws one stage of ``ring3_sky130`` (MPS, MPC, MD, MCL) and its interface
(MRN, MRC, MRP, MON, MOP) with the kit's Magic device generators. The devices sit in a fixed
arrangement whose positions are computed from the generated geometry (Loop-node wiring, section How
the layout keeps it small), and the wiring reaches fixed contact columns. Not every size fits that
arrangement, so the layout script checks the sizes of all pair devices before it generates any
device. A size that the cell does not draw stops the script with a message that names the device and
the rule, for example::

   pair cell: MPS has 4 fingers, the pair draws 3 with MPC because its stack node joins MPS columns 0
   and 2 to MPC columns 1 and 3, and its source drops use columns 1 and 3

No GDS or LEF is written then. Magic still exits 0, so ``make views`` fails on the missing GDS, and
the message is in ``build/ring3_sky130/layout.log``.

The cell can also draw a stage without the cascode MPC (section Stage without MPC). Every other pair
device must be in the sizing file.

Drawable sizes
--------------

Widths are of one finger. Every width and length must be a multiple of 0.01 µm, because the device
generator rounds a size to 0.01 µm and the drawn device would then differ from the schematic (MD at
0.185 µm was drawn at 0.19 µm and failed LVS).

+---------------------+---------+-----------------+-----------------+
| Device              | Fingers | Width (µm)      | Length (µm)     |
+=====================+=========+=================+=================+
| MPS with MPC        | 3       | 0.42 to 4       | 0.3 to 4        |
+---------------------+---------+-----------------+-----------------+
| MPS in a stage      | 1       | 0.42 to 4       | 0.15 to 4       |
| without MPC         |         |                 |                 |
+---------------------+---------+-----------------+-----------------+
| MPC                 | 3       | 0.42 to 4       | 0.3 to 2        |
+---------------------+---------+-----------------+-----------------+
| MD                  | 1 to 8  | 0.42 to 4       | 0.15 to 2       |
+---------------------+---------+-----------------+-----------------+
| MCL                 | 1 to 8  | 0.42 to 4       | 0.15 to 2       |
+---------------------+---------+-----------------+-----------------+
| MRN                 | 1 to 8  | 0.42 to 4       | 0.15 to 2       |
+---------------------+---------+-----------------+-----------------+
| MRC                 | 1       | 0.42 to 4       | 0.15 to 2       |
+---------------------+---------+-----------------+-----------------+
| MRP                 | 1 to 2  | 0.42 to 4       | 0.75 to 4       |
+---------------------+---------+-----------------+-----------------+
| MON                 | 1       | 0.42 to 4       | 0.15 to 2       |
+---------------------+---------+-----------------+-----------------+
| MOP                 | 1       | 0.42 to 4       | 0.15 to 2       |
+---------------------+---------+-----------------+-----------------+

The lower limits of 0.42 µm and 0.15 µm are the kit's minimum width and length. Larger sizes than the
table's upper limits were not drawn yet and are refused for that reason. The other limits come from
the wiring:

+------------------------+------------------------------------------------------------------------------+
| Limit                  | Reason                                                                       |
+========================+==============================================================================+
| MPS at 3 fingers with  | Its stack node joins MPS columns 0 and 2 to MPC columns 1 and 3, and its     |
| MPC                    | source drops use columns 1 and 3.                                            |
+------------------------+------------------------------------------------------------------------------+
| MPS at one finger      | Its drain drop to the output bus and its source drop use columns 0 and 1     |
| without MPC            | only.                                                                        |
+------------------------+------------------------------------------------------------------------------+
| MPC at 3 fingers       | Its stack node joins MPC columns 1 and 3 to MPS columns 0 and 2, and its     |
|                        | drains drop to the output bus from columns 0 and 2.                          |
+------------------------+------------------------------------------------------------------------------+
| MON, MOP at one finger | Each is wired on columns 0 and 1 only.                                       |
+------------------------+------------------------------------------------------------------------------+
| MRC at one finger      | MRN's drain bus runs at the height of r, so only MRC column 1 can reach r.   |
+------------------------+------------------------------------------------------------------------------+
| MRP at up to 2 fingers | Only MRP column 1 is wired to r, and it is the drain of both fingers.        |
+------------------------+------------------------------------------------------------------------------+
| MPS and MPC at 0.3 µm  | The top gate contacts of neighbouring fingers are closer than the contact    |
| or longer with MPC     | spacing below 0.3 µm.                                                        |
+------------------------+------------------------------------------------------------------------------+
| MRP at 0.75 µm or      | A shorter MRP brings its source drop at column 0 within the metal1 spacing   |
| longer                 | of the vbp via stack.                                                        |
+------------------------+------------------------------------------------------------------------------+

MPS and MRP share one vbp strap across their top gate pads. The cell lines up the pads of the two
devices and lifts the narrower one off the bottom of the upper pfet level, so MRP can have another
width than MPS, with or without MPC.

Clamp fingers
-------------

MCL sits right of MD, with its drains on the even contact columns and its sources on the odd ones.
Every drain rises to the output bus and every source drops to the VSS rail. The out pin stays over
column 0, where the one-finger clamp has it, so the out pin limit below does not depend on MCL's
finger count. The gate is tied to the drain at column 0 on li, and the strap over the top gate pads
runs on to MRN's gate. Below 0.26 µm the kit's generator puts the gate contacts of a device with
several fingers on alternate sides, so MCL then has bottom pads as well. Their strap runs right to
MRN's gate link, which joins it to the top strap.

Stage without MPC
-----------------

To draw a stage without the cascode, you remove MPC from ``ring3_stage`` in the sizing file and put
MPS's drain on ``out``. MPS must then have one finger. It is placed on the upper pfet level with its
column 0 over MD's column 1, and its drain drops from there straight onto the output bus. Its source
rises from column 1 to the VDD rail. The upper level starts where MPC would otherwise sit and is
lifted over MOP as usual. One finger has no neighbouring top gate contacts, so MPS can be as short
as the kit allows. The vbc port bar still runs through the cell, so the pairs are joined to the bias
as before, but no device in the cell is connected to it.

For a scratch build, the sweep script drops a device with ``MPC=none`` in a ``--variant`` list. It
joins MPC's source net ``x`` to its drain net ``out`` and keeps ``out`` because that is the port. A
device whose drain and source are both ports, such as MCL, is refused.

Joint limits
------------

Some limits join the sizes of several devices, because one device's contact columns set where the next
one is placed. The generator puts the contact columns of a device p = l + 0.29 µm apart, and the
limits below are written with that pitch (p(MD) for MD's length, and so on) and the finger counts
n(MD), n(MCL) and n(MRN). All figures are in µm. The first three limits apply only with MPC. Without
MPC, MPS's drain drop lands on the output bus at least 0.56 µm left of the out pin, and MPS's n-well
stays inside the cell.

+------------------------------------------------+------------------------------------------------------+
| Limit                                          | Reason                                               |
+================================================+======================================================+
| d = (n(MD) - 1) p(MD) + 0.56 - 2 p(MPC) lies   | MPC's drain drop at column 2, d left of the out pin, |
| from -0.245 to 0.245, or is 0.385 or more      | must join the out pin's via stack on the output bus  |
|                                                | or clear it by the metal1 spacing.                   |
+------------------------------------------------+------------------------------------------------------+
| p(MPC) - p(MPS) is 0.115 or less               | The stack node bar from MPS column 0 to MPC column 3 |
|                                                | must reach MPC column 1.                             |
+------------------------------------------------+------------------------------------------------------+
| 2 p(MPS) is at most 0.305 + p(MD) + 3 p(MPC)   | MPS's n-well would otherwise reach past the left     |
|                                                | edge of the cell, where the next pair is placed.     |
+------------------------------------------------+------------------------------------------------------+
| 0.84 + (p(MON) - p(MOP)) / 2 - s is 0.38 or    | MOP's source drop must clear MRP's drain drop to r   |
| more                                           | by the metal1 spacing.                               |
+------------------------------------------------+------------------------------------------------------+
| s + p(MRC) - 2.36 is 0.47 or more either side  | MRP's vbp via stack must clear the VDD bar's via     |
| of zero                                        | stack by the metal2 spacing.                         |
+------------------------------------------------+------------------------------------------------------+

Here s is how far MPS pushes MRP right of MRC's drain column, which MRP otherwise lines up with::

   s = max(0, q + p(MRP) + 0.56
              - ((n(MD) - 1) p(MD) + n(MCL) p(MCL) + n(MRN) p(MRN) + p(MRC) + 1.96))

where q = 3 p(MPC) + p(MPS) with MPC and q = p(MPS) without it.

For the committed sizing, d is 1.73 and s is 0, MPS could be 1.06 µm long at most and MRC 1.6 µm. The MOP and vbp
limits keep 0.01 µm in hand over the metal spacing. The n-well limit refuses one sizing that was drawn
without fault: MPC at 0.3 µm with MPS at 1 µm passed sign-off in a scratch sweep without the rules,
with the n-well 0.015 µm past the cell's edge.

How the limits were found
-------------------------

Each variant of the committed sizing file is built with ``make views`` in a scratch copy of the
worktree and judged with ``signoff run signoff/ring3_sky130.toml --only drc,lvs``. Three runs make the
tables:

+----------------------+----------------------------------------------------------------------------+
| Table                | Variants                                                                   |
+======================+============================================================================+
| ``pair_sweep.csv``   | One size of one device at a time: fingers 1 to 8, widths of 0.42 to 4 µm,  |
|                      | lengths of 0.15 to 2 µm (4 µm for MPS and MRP).                            |
+----------------------+----------------------------------------------------------------------------+
| ``pair_sample.csv``  | Every pair device's sizes drawn at once, uniformly within the table of     |
|                      | drawable sizes and rounded to 0.01 µm (seed 19), until 40 sizings are      |
|                      | drawn. The pair cell refuses the sizings that break a joint limit.         |
+----------------------+----------------------------------------------------------------------------+
| ``pair_edges.csv``   | The five sizings that the pair cell tests draw just inside the limits.     |
+----------------------+----------------------------------------------------------------------------+

You make all three again with ``make pairsweep``, which runs::

   python3 designs/ring3_sky130/layout/sweep_pair.py --out doc/pair_sweep.csv
   python3 designs/ring3_sky130/layout/sweep_pair.py --sample 40 --seed 19 --out doc/pair_sample.csv
   python3 designs/ring3_sky130/layout/sweep_pair.py --variant ... --scratch build/pairedges --out doc/pair_edges.csv

The variants of the last command are listed in the Makefile. The script uses four scratch copies under
``build/`` and keeps every variant's layout log and sign-off lines there. The tables record sign-off's
lvs and drc lines, or the refusal, for each variant. The whole target takes about 25 minutes on four
cores. It is a characterisation run and is not part of CI. The script exits 1 when a variant that the
pair cell drew fails DRC or LVS, when a variant cannot be built or judged, or when a sample draws
fewer sizings than asked.

The tables were made on 2026-12-26, before the cell drew MCL at more than one finger, a stage without
MPC, or MRP at another width than MPS. In those runs MRP's width followed MPS's. Only ``pair_edges.csv``
has been made again since, for MRP at two fingers (see below). A variant passed when both of sign-off's
lines read PASS.

+----------------------+--------------+--------+---------+-------------------------+
| Table                | Variants run | Passed | Refused | Failed DRC or LVS       |
+======================+==============+========+=========+=========================+
| ``pair_sweep.csv``   | 257          | 170    | 87      | 0                       |
+----------------------+--------------+--------+---------+-------------------------+
| ``pair_sample.csv``  | 200          | 40     | 160     | 0                       |
+----------------------+--------------+--------+---------+-------------------------+
| ``pair_edges.csv``   | 5            | 5      | 0       | 0                       |
+----------------------+--------------+--------+---------+-------------------------+

Of the sample's refusals, 62 broke the out pin limit, 57 the n-well limit, 23 the stack node limit,
9 the MOP limit and 9 the vbp limit.

The last command of ``make pairsweep`` was run again on 2026-12-26 with ``--jobs 3``, after MRP went to
two fingers in the committed sizing, and passed 5 of 5 with MRP at two fingers. The same five variants
with ``,MRP.fingers=1`` added to each, run with ``--scratch build/pairedges1 --out
build/pair_edges1.csv`` (table not kept), passed 5 of 5 at one finger. The clamp and stage checks below
took sizes from the first two rows of ``pair_edges.csv`` while MRP still had one finger.

Earlier runs without the rules, made in scratch copies and not kept, showed four faults of the cell
itself, which were corrected before the runs above. Each correction acts only where the fault
appeared, and the GDS of the committed sizing showed no difference on any layer in a KLayout XOR
against the GDS from before the corrections.

- The VSS tap was placed from the bottom gate pads only, so an MCL or MON of 2 µm or wider, which has
  no bottom pads, reached into it. The tap now also clears their gate ends.
- A rail drop beside the rail's via stack, or a bar connection whose two via pads nearly met, left a
  notch under the metal spacing in the same net (MRC at 0.5 and 1 µm long). Such notches are now
  filled.
- With MON longer than MOP, the inverter's drain link was drawn from its right end, 0.03 µm wide
  (MON at 0.75 µm).
- A MOP wider than MPC reached into the upper pfet level and the VDD tap. The upper level is now lifted
  over MOP as well. The first random sample (seed 19) had 7 failures in 40 drawn sizings, each with
  MOP 1.55 to 3.27 µm wider than MPC.

Clamp and stage checks
----------------------

The clamp fingers, the stage without MPC and the separate MPS and MRP widths were checked with the
same script and sign-off command, one ``--variant`` list for each row below, run as::

   python3 designs/ring3_sky130/layout/sweep_pair.py --jobs 3 --scratch build/pairvariants \
       --out build/pairvariants.csv --variant MCL.fingers=6 --variant ...

Every variant passed DRC and LVS. The table was written under ``build/`` and is not kept. In the rows
without MPC, every list also holds ``MPC=none,MPS.fingers=1``.

+----------------------------+------------------------------------------------------------+--------+
| Case                       | Variants                                                   | Passed |
+============================+============================================================+========+
| MCL fingers                | 2, 3, 6 and 8 fingers of 0.84/0.2 µm (6 is MD's sizing)    | 4 of 4 |
+----------------------------+------------------------------------------------------------+--------+
| MCL size edges             | 2 and 8 fingers at 0.42/0.15 µm and at 4/2 µm, 2 fingers   | 7 of 7 |
|                            | at 0.26 and 0.3 µm long, 3 fingers at 0.29 µm long         |        |
+----------------------------+------------------------------------------------------------+--------+
| MCL against the MOP limit  | MCL at 2 fingers with MPS at 1.06 µm, MPC at 0.5 µm, MRP   | 1 of 1 |
|                            | at 4 µm and MOP at 0.5 µm long (refused with one finger)   |        |
+----------------------------+------------------------------------------------------------+--------+
| MPS without MPC            | 0.42, 1, 2.5 and 4 µm wide at 0.15 µm long, 0.42 and 4 µm  | 8 of 8 |
|                            | wide at 1 and at 4 µm long                                 |        |
+----------------------------+------------------------------------------------------------+--------+
| Without MPC, with other    | MPS 2/4 µm with MRP 3.5 µm long (s = 0.36 µm, at the MOP   | 5 of 5 |
| sizes                      | limit), MPS 0.42/0.15 µm with MD at one finger, MPS        |        |
|                            | 0.42/0.15 µm with the others as in the first row of        |        |
|                            | ``pair_edges.csv``, MPS 4/4 µm with the others as in its   |        |
|                            | second row and MCL at 8 fingers, MPS 1/0.15 µm with MCL    |        |
|                            | at 6 fingers                                               |        |
+----------------------------+------------------------------------------------------------+--------+
| MPS and MRP widths apart,  | MPS at 0.42 and 4 µm wide, MRP at 0.42 and 4 µm wide, each | 4 of 4 |
| with MPC                   | with the other at 2 µm                                     |        |
+----------------------------+------------------------------------------------------------+--------+

A random sample with the new table (``--sample 30 --seed 19``, where MCL's fingers and MRP's width
are drawn on their own) drew 30 sizings that all passed, with MCL at 1 to 8 fingers and MRP never as
wide as MPS. The pair cell refused 126 others: 52 at the out pin limit, 44 at the n-well limit, 17 at
the stack node limit, 7 at the vbp limit and 6 at the MOP limit. The committed sizing of that time gave
the same GDS as before the change (no difference on any layer in a KLayout XOR) and the same LEF.
