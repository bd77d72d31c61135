Reference ring
==============

The reference ring is the linear-transconductance ring of the course note "Ring Oscillator: Link
between the Ring Oscillator, the LC Oscillator and Oscillator Theory", section 2. Each of its three
stages is a VCCS of gm = 1 S into go = 0.1 S and Co = 1 nF, and a 1 mA current source on A1 starts
the ring from zero. Because gm/go is well above 2, the complex pole pair lies in the right half-plane
and the oscillation grows without limit, at the start-up frequency √3·gm/(2·Co) of equation 11.

You print the comparison with::

   rimos reference

The command simulates two decks in ngspice, each in its own folder under ``build/reference/`` on one
thread. The first is built by ``rimos.reference.ring_deck`` from gm, go, Co and the number of stages,
which you can change with ``--gm``, ``--go``, ``--co`` and ``--stages``. The second is the note's own
netlist, copied into ``tests/fixtures/ring_oscillator_note.spice`` and run inside a wrapper deck,
because the copy as written stops at its bare ``.dc`` card (``tests/fixtures/README.md``).

Measurement
-----------

The period is the mean spacing of the rising zero crossings of A1. Both runs last 100·Co/gm with a
0.1·Co/gm step, and the first 20·Co/gm are skipped, so the real pole's transient has died out. At
least 3 whole periods must remain, or the command fails. The command exits 1 when either simulated
period is more than 2 % off ``poles.startup_period``, and 2 when a run or its waveform cannot be read.

Results
-------

The table below was printed by ``rimos reference`` at the note's values on 2026-12-25.

.. code-block:: text

   reference ring: 3 stages, gm 1 S, go 0.1 S, Co 1 nF, period of A1 from its rising zero crossings
     source                                  period ns  periods  vs poles
     simulated, rimos deck                       7.257       10    +0.02%
     simulated, note's netlist                   7.257       10    +0.02%
     pole formula (poles.startup_period)         7.255
     printed in the note, section 2               72.3           +896.53%
     phase only, 2*pi*Co/(sqrt(3)*go)            36.28           +400.00%

Both simulations agree with the pole formula. The note prints 72.3 ns, ten times its own formula,
and the table shows that value exactly as printed. The phase-only period follows from equation 12,
the frequency at which the open loop turns the phase by 180°. It equals the start-up period only at
gm = 2·go, so it cannot predict the start-up of this ring.
