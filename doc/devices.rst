Device tables
=============

The device tables hold the small-signal values of one transistor finger, written once by ngspice for
each kit, device type and finger width, for the tool to read. A
table covers the magnitude of Vgs from 0.3 V to VDD and of Vds from 0.1 V to VDD in 0.1 V steps, at
each drawn length the block uses, for one corner and temperature (tt and 27 °C unless you ask for
others). The tables are small CSV files committed in ``rimos/tables/``, so you can
look values up without a simulator.

The sizing and the charge source and bias model read their own set in ``rimos/tables/sizing/``, one
table for each corner of the specification (tt at 27 °C, ss and ff at -40 and 125 °C) at six finger
widths (section Sizing tables). ``python3 -m rimos.devices --sizing`` writes them all again, and each
file's first line holds the command that made it. ``rimos.models`` interpolates them on a log scale for
the current, gm and gds, because the 0.1 V grid of Vgs is coarse in weak inversion.

Each table comes from a single ngspice run. The deck holds one finger for each length, all on the same
gate and drain sources, and a nested ``.dc`` sweep saves the model's operating-point values of every
finger at every point. An nfet has its source and body at ground. A pfet has its source and body at VDD
with the gate and drain below it, and the table stores magnitudes, so both types are read the same way.
A sky130A table takes about 4 s and an ihp-sg13g2 table well under a second.

Reading a table
---------------

You load a committed table by kit, type and width, then interpolate at a bias point and length:

.. code-block:: python

   from rimos import devices

   table = devices.table("sky130A", "nfet", 0.84)
   values = devices.lookup(table, vgs=0.9, vds=0.9, l=0.15)
   values["gm_us"], values["cgg_total_ff"]

``lookup`` interpolates linearly in all three coordinates and refuses a point outside the grid. The
values are per finger, in the units of the column names:

.. list-table::
   :header-rows: 1

   * - Column
     - Contents
   * - ``l_um``, ``vgs_v``, ``vds_v``
     - drawn length and the magnitudes of Vgs and Vds
   * - ``id_ua``
     - drain current, magnitude
   * - ``gm_us``, ``gds_us``
     - transconductance and output conductance
   * - ``cgg_ff``, ``cdd_ff``
     - the model's own ``cgg`` and ``cdd``
   * - ``cgg_total_ff``, ``cdd_total_ff``
     - gate and drain capacitance with the overlap and junction parts

Gate and drain capacitance
--------------------------

Use the total columns for the load on a loop node. The ``cgg`` and ``cdd`` that BSIM4 (sky130A) and PSP
(ihp-sg13g2) report hold the intrinsic charge only. Note that ``cdd`` is close to zero in saturation and
can be negative. The totals add the operating-point values below, and they agree with an AC run of the
same finger:

.. list-table::
   :header-rows: 1

   * - Kit
     - Gate total
     - Drain total
   * - sky130A
     - ``cgg`` + ``cgso`` + ``cgdo`` + ``cgbo``
     - ``cdd`` + ``cgdo`` + ``capbd``
   * - ihp-sg13g2
     - ``cgg`` + ``cgsol`` + ``cgdol``
     - ``cdd`` + ``cgdol`` + ``cjd``

The gap is large, most of all on ihp-sg13g2. The figures below were printed by ``python3 -m pytest -s
tests/test_devices.py -k total_caps`` on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Finger and bias
     - cgg, fF
     - gate total, fF
     - AC, fF
     - cdd, fF
     - drain total, fF
     - AC, fF
   * - sky130A nfet, W 0.84 um, L 0.15 um, 0.9 V, 0.9 V
     - 0.643
     - 1.057
     - 1.047
     - -0.00005
     - 0.325
     - 0.324
   * - ihp-sg13g2 nfet, W 1 um, L 0.13 um, 0.6 V, 0.6 V
     - 0.363
     - 1.603
     - 1.603
     - 0.004
     - 0.950
     - 0.961

Interpolating between lengths
-----------------------------

Linear interpolation is close within a cell of the bias grid but coarse between lengths. On the sky130A
nfet of 0.84 um, a point between grid points at L 0.15 um (0.85 V, 0.95 V) is within 7 % on id and
within 2.2 % on every other column. At L 0.5 um, between the 0.35 and 1.0 um columns, the same point is
off by 75 % on gds, 23 % on id and 16 % on gm (lookups against direct ngspice operating points in a
scratch run on 2026-12-25, not committed). Size with the lengths in the table, or write a table with
the length you need (``--lengths``).

Writing and checking tables
---------------------------

You write one table, or every table the block uses, with::

   python3 -m rimos.devices --kit sky130A --type nfet --w 0.84
   python3 -m rimos.devices --all

``make tables`` runs the second command. The first line of each file is a comment with the command that
wrote it and the date. The committed tables that ``--all`` writes are these:

.. list-table::
   :header-rows: 1

   * - Kit
     - Device
     - Finger widths, um
     - Lengths, um
   * - sky130A
     - nfet
     - 0.84, 1.68
     - 0.15, 0.35, 1.0
   * - sky130A
     - pfet
     - 2.0, 1.0
     - 0.15, 0.35, 1.0
   * - ihp-sg13g2
     - nfet, pfet
     - 1.0
     - 0.13, 0.35, 1.0

Add ``--check`` to either command to compare the committed table with a fresh run instead of writing it.
The check fails when a grid point is missing from either table or a value differs by more than 0.1 %
(values below 1e-6 in the column's unit are compared against that floor). It exits 1 on a difference
and 2 when the run itself fails.

A table is refused when its file is missing, when a column is missing, when a value is not a number or
is exactly zero, or when a grid point is missing or repeated. A zero is refused because it is what an
operating-point value that ngspice did not compute would look like. A kit whose model does not give one
of the quantities is refused as well, before anything runs.

The tests compare one entry of each kind of table with a separate ``op`` deck of the same finger at the
same bias (2 % on id, gm and gds, 5 % on cgg), and the total capacitances with an AC run (5 %).

Sizing tables
-------------

The sizing tables are ``SIZING_TABLES`` in ``rimos/devices.py``. Each is written with ``--junctions``,
so every finger carries the drain and source diffusion that xschem gives it in the schematic netlist.
A device is read from the table of its type nearest in width among those that hold its length, and
scaled by width and fingers. The sizing needs its exact length in the table, while the charge source
and bias model also reads between two lengths (source model document).

.. list-table::
   :header-rows: 1

   * - Device
     - Finger width, um
     - Lengths, um
     - Read for
   * - nfet
     - 0.84
     - 0.15, 0.2, 0.25, 0.3
     - MD, MCL and MRN, and scaled to MRC (2.4 µm) and MON (0.42 µm)
   * - nfet
     - 2.0
     - 1.0, 2.0, 3.0, 3.5
     - MNV, MNC, MNS and MNK
   * - nfet
     - 0.63
     - 2.0, 3.0, 4.0
     - MNN
   * - pfet
     - 2.0
     - 0.35, 1.0, 2.0
     - MPS, MPD, MPN, MPM and MRP
   * - pfet
     - 0.84
     - 2.0, 4.5
     - MPB, and scaled to the start-up pull-up MSP (0.42/8 µm, from the 2 µm long entry scaled by
       length)
   * - pfet
     - 1.5
     - 0.25, 0.35, 1.0
     - MPC, and scaled to the output pfet MOP (0.42/0.25 µm)

The start-up capacitor MSR (two fingers of 4/4 µm) has no table. It carries no DC current, and neither
the sizing's models nor the source model read it.
