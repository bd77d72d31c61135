Guard ring
==========

The bias of ``ring3_sky130`` sits inside a continuous p+ tap ring tied to VSS, which collects the
substrate current injected by the pairs above it before it reaches the bias devices. The Magic script
draws the ring with the kit's ring generator round the bias rows (``routing.tcl``, ``cell_draw``) and
ties it to the VSS column of the bias with a via stack.

The check
---------

``make check-layout`` runs ``python3 -m rimos.checks.guardring`` on the block's GDS with KLayout. It
merges the substrate tap of the whole block (tap under p+ implant, outside n-well) and passes when one
of the merged polygons has a hole that holds the whole diffusion of every device placed under the bias
cell. A gap in the ring leaves a polygon without a hole, and a device on or beyond the ring lies outside
every hole, so both fail. A missing or unreadable GDS, a missing cell or a bias with no device fails
too.

On the layout of this commit the check prints:

.. code-block:: text

   guardring: 13 device diffusions under ring3_bias, (7.440, 5.500) to (21.235, 31.910) um
   guardring: 7 p+ tap polygons, 4 with a hole
   guardring: the ring at (6.360, 3.695) to (22.570, 34.655) um holds every device of ring3_bias in its hole (6.530, 3.865) to (22.400, 34.485) um
   guardring: PASS, closed ring round the bias

The other three rings are the tap rings of the bias's nfet rows, each round its own row.

The planted fault ``guard_ring_deleted`` (``tests/faults/guard_ring_deleted.patch``) makes the script
skip the ring and its tie. Magic's own DRC of the block is still clean without it, and the check then
finds 3 rings, the fullest of which holds 3 of the 13 devices, and fails.

The tests in ``tests/test_guardring.py`` run the check on small GDS files that
``tests/cases/guardring/make_cases.py`` writes at test time: an intact ring (drawn in the bias cell and
in the top cell), a ring with a 0.3 µm gap, no ring, a ring under n-well, a device outside the hole, a
device 10 nm inside the hole's edge and one 10 nm into the ring, two partial rings in both orders, a
bias without devices, a missing file and a garbled file.
