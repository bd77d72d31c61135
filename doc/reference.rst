Reference ring
==============

The reference ring is the linear-transconductance ring of the course note "Ring Oscillator: Link
between the Ring Oscillator, the LC Oscillator and Oscillator Theory", section 2. Each of its three
stages is a VCCS of gm = 1 S into go = 0.1 S and Co = 1 nF, and a 1 mA current source on A1 starts
the ring from zero. Because gm/go is well above 2, the complex pole pair lies in the right half-plane
and the oscillation grows without limit, at the start-up frequency √3·gm/(2·Co) of equation 11.

A ring of N stages starts when gm·cos(π/N) is greater than go. The real part of its dominant pole
pair, (gm·cos(π/N) − go)/Co, is the rate at which the envelope grows, and it is negative for a ring
that does not start. ``poles.starts`` and ``poles.growth_rate`` give the two, and the command prints
both beside the periods.

You print the comparison with::

   rimos reference

The command simulates two decks in ngspice, each in its own folder under ``build/reference/`` on one
thread. The first is built by ``rimos.reference.ring_deck`` from gm, go, Co and the number of stages,
which you can change with ``--gm``, ``--go``, ``--co`` and ``--stages``. The second is the note's own
netlist, copied into ``tests/fixtures/ring_oscillator_note.spice`` and run inside a wrapper deck,
because the copy as written stops at its bare ``.dc`` card (``tests/fixtures/README.md``). The note's
netlist always runs at the note's values.

Measurement
-----------

Iinit is a DC current, so a decaying ring settles to an operating point away from zero, and its A1
no longer crosses zero once the oscillation has died down. Every figure is therefore measured about
the settling level of A1. Each deck runs an ``op`` analysis ahead of its transient and writes v(a1)
to ``level.txt``, and that value is the level. For the linear ring it equals
−Iinit/(go·(1 + (gm/go)^N)).

Both runs last 100·Co/gm with a 0.1·Co/gm step, and the first 20·Co/gm are skipped, so the real
pole's transient has died out. In the rest, every lobe of A1 above the level, from a rising to a
falling crossing, gives one peak. The highest sample of the lobe and its two neighbours are fitted
with a parabola, whose vertex is the peak time and height. A lobe counts only if its peak stands at
least 10 µV above the level, ten times ngspice's default vntol, and the longest run of consecutive
counted lobes is used. The measures are then taken as follows:

* The period is the mean spacing of the rising crossings of the level that open the counted lobes.
* The growth rate is the slope of a least-squares line through the logarithm of the peak heights
  against the peak times. A negative rate means that the envelope decays.

At least 4 counted lobes (3 periods) must remain. A waveform that is too flat or too short, a missing
or unreadable ``level.txt`` or waveform file, or a failed run stops the command with exit status 2.

Limits
------

Every simulated row is judged on three figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
   * - Period
     - within 2 % of ``poles.startup_period``
   * - Sign of the growth rate
     - the sign of ``poles.growth_rate``
   * - Growth rate
     - within 5 % of the larger of the magnitude of ``poles.growth_rate`` and 0.5 % of the angular
       frequency ``poles.startup_frequency``

The floor on the rate limit is needed near the start-up condition. The five-stage ring below changes
its envelope by only e^−0.08 over the measured window, so a limit of 5 % of its rate alone would
ask for more than the integration resolves. ``tests/test_reference.py`` runs rings of 3, 5, 7 and 9
stages at gm·cos(π/N)/go = 0.99, 1 and 1.01, and their measured rates lie within 1.9·10⁻⁵ of the
angular frequency of the closed form. The floor of 5 % of 0.5 % (2.5·10⁻⁴ of the angular frequency)
is more than ten times that error, and the tests fail if it is not.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - both simulated rows are within every limit
   * - 1
     - a simulated row misses a limit, printed as a ``reference: FAIL`` line
   * - 2
     - a run failed, or a waveform or level could not be read or measured

Results
-------

The tables below were printed on 2026-12-26. The first was printed at the note's values by::

   python3 -m rimos reference

.. code-block:: text

   reference ring: 3 stages, gm 1 S, go 0.1 S, Co 1e-09 F
   start-up, rimos deck: gm*cos(pi/3) 0.5 S > go 0.1 S, starts
   start-up, note's netlist: gm*cos(pi/3) 0.5 S > go 0.1 S, starts
   period of A1 from its rising crossings of the settling level, rate from its peaks above that level
     source                                  period ns  periods  vs poles    level V  rate 1/us  vs poles   limit envelope
     simulated, rimos deck                       7.257        9    +0.02%  -9.99e-06      399.3    -0.17%  ±5.00%    grows
     simulated, note's netlist                   7.257        9    +0.02%  -9.99e-06      399.3    -0.17%  ±5.00%    grows
     pole formula (poles.startup_period)         7.255                                      400                      grows
     printed in the note, section 2               72.3           +896.53%
     phase only, 2*pi*Co/(sqrt(3)*go)            36.28           +400.00%
   reference: both simulated rings grow or decay as the poles predict, periods within 2% and rates within 5% of the larger of the predicted rate and 0.5% of the angular frequency

Both simulations agree with the pole formula in period and growth rate. The note prints 72.3 ns,
ten times its own formula, and the table shows that value exactly as printed. The phase-only period
follows from equation 12, the frequency at which the open loop turns the phase by 180°. It equals
the start-up period only at gm = 2·go, so it cannot predict the start-up of this ring.

A three-stage ring at gm/go = 1.82 does not start. It was printed by::

   python3 -m rimos reference --stages 3 --gm 1e-3 --go 0.55e-3 --co 2e-14

.. code-block:: text

   reference ring: 3 stages, gm 0.001 S, go 0.00055 S, Co 2e-14 F
   the note's rows stay at its own values: 3 stages, gm 1 S, go 0.1 S, Co 1e-09 F
   start-up, rimos deck: gm*cos(pi/3) 0.0005 S <= go 0.00055 S, does not start
   start-up, note's netlist: gm*cos(pi/3) 0.5 S > go 0.1 S, starts
   period of A1 from its rising crossings of the settling level, rate from its peaks above that level
     source                                  period ns  periods  vs poles    level V  rate 1/us  vs poles   limit envelope
     simulated, rimos deck                      0.1452        9    +0.06%    -0.2594      -2495    +0.19%  ±5.00%   decays
     simulated, note's netlist                   7.257        9    +0.02%  -9.99e-06      399.3    -0.17%  ±5.00%    grows
     pole formula (poles.startup_period)        0.1451                                    -2500                     decays
     pole formula at the note's values           7.255                                      400                      grows
     printed in the note, section 2               72.3           +896.53%
     phase only, 2*pi*Co/(sqrt(3)*go)           0.1319             -9.09%
   reference: both simulated rings grow or decay as the poles predict, periods within 2% and rates within 5% of the larger of the predicted rate and 0.5% of the angular frequency

A five-stage ring with gm·cos(π/5) just below go decays slowly. It was printed by::

   python3 -m rimos reference --stages 5 --gm 1e-3 --go 0.81e-3 --co 2e-14

.. code-block:: text

   reference ring: 5 stages, gm 0.001 S, go 0.00081 S, Co 2e-14 F
   the note's rows stay at its own values: 3 stages, gm 1 S, go 0.1 S, Co 1e-09 F
   start-up, rimos deck: gm*cos(pi/5) 0.000809017 S <= go 0.00081 S, does not start
   start-up, note's netlist: gm*cos(pi/3) 0.5 S > go 0.1 S, starts
   period of A1 from its rising crossings of the settling level, rate from its peaks above that level
     source                                  period ns  periods  vs poles    level V  rate 1/us  vs poles   limit envelope
     simulated, rimos deck                      0.2139        6    +0.03%    -0.3192     -49.04    +0.23% ±14.95%   decays
     simulated, note's netlist                   7.257        9    +0.02%  -9.99e-06      399.3    -0.17%  ±5.00%    grows
     pole formula (poles.startup_period)        0.2138                                   -49.15                     decays
     pole formula at the note's values           7.255                                      400                      grows
     printed in the note, section 2               72.3           +896.53%
     phase only, 2*pi*Co/(go*tan(pi/N))         0.2135             -0.12%
   reference: both simulated rings grow or decay as the poles predict, periods within 2% and rates within 5% of the larger of the predicted rate and 0.5% of the angular frequency

Its predicted rate is 0.17 % of the angular frequency, below the floor, so its rate limit is
±14.95 % of the rate rather than ±5 %.
