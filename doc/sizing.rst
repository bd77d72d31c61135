Sizing
======

``rimos size --kit sky130A`` writes ``designs/ring3_sky130/sizing.json``, from which the schematics, the
layout and the LEF of ``ring3_sky130`` are made. The sizing file says that it is generated, and ``make``
runs the command again into ``build/ring3_sky130/sizing.json`` and stops when the two differ. Sign-off
holds the same comparison as a ``[[rebuilt]]`` entry. The sizing file is not edited. To change
the block, you change the sizing's rules or inputs and run the command again::

   python3 -m rimos size --kit sky130A --saturation build/ring3_sky130/saturation.txt

The sizing computes the stage nfets' length, the stage current and the converter width from models,
and checks the start-up margin, the current budget and the pushing budget. The other devices follow rules of the topology,
each with a reason below. The command prints each step, and a target that it cannot meet is refused
with exit code 2 and a message that names the row of the specification which it would miss.

Inputs
------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Input
     - Used for
   * - device tables in ``rimos/tables/sizing/``
     - gm, gds, Cgg and Cdd of one finger of each width and length that the sizing reads, at the five
       corners of the specification (device tables document, section Sizing tables).
       ``python3 -m rimos.devices --sizing`` writes them again.
   * - the kit's matching constants
     - threshold sigma of a finger, from ``sw_mm_vth0`` and the geometry factors of the nfet's
       ``delvto`` in the kit's continuous model files
   * - wiring estimate (``python3 -m rimos.wire designs/ring3_sky130``)
     - wiring of each loop node and of r before layout: the pair cell's own nets, extracted once, and
       the metal4 loop wire from the floorplan and the tech file (loop-node wiring document, section
       Estimate before layout)
   * - trim record ``designs/ring3_sky130/trim.json``
     - one extracted run at tt: its frequency, its loop-node wiring, its stage current and the
       converter it was run with
   * - ``signoff/ring3_sky130.limits.toml``
     - the corners and the supply-current limit

Steps
-----

Clamp length
~~~~~~~~~~~~

Clamp MCL, discharge device MD and interface input MRN share one finger of 0.84 µm, the width of the
nfet table, so that MD's strength is k times the clamp's. k is the clamp ratio, 6 by default and 4 to 8
on the command line. The sizing takes the shortest length of 0.15, 0.2, 0.25 and 0.3 µm that meets both
rules below at every corner.

- The loop-gain product at the symmetric equilibrium stays above 8 in a 3-sigma sample. The product is
  solved with each stage's own equilibrium, and each MD and MCL has a threshold offset drawn from the
  kit's coefficients (MD's sigma divided by the root of its finger count). The sample lies 3 sigma along
  the product's steepest descent, and the lower of the linear estimate and the product at that point is
  taken.
- The 3-sigma threshold offset of the clamp against its discharge device is at most 60 mV. This rule
  comes from the mismatch runs in the design review table (section Cause of the raised low level): a
  clamp at 0.15 µm (79 mV) raised the next node's low level and stuck an output in 2 of 40 samples at
  ss, -40 °C, 1.62 V, and one at 0.2 µm (58 mV) in none.

The first rule alone would take 0.15 µm. The second takes 0.2 µm.

Stage current
~~~~~~~~~~~~~

The settled frequency comes from the charge-time model, T = 3 (C V_lim / I + t_dis) (Fast Integrated
Oscillator thesis, section 4.3). The clamp level V_lim is the clamp's gate voltage at the stage current
I. The charge C V_lim is the integral of the node's capacitance from 0 V to V_lim: MD's drain, the
clamp's gate and drain, the next MD's gate, MRN's gate, the cascode MPC's drain and the estimated
wiring. t_dis is the time the next stage's MD, its gate at the clamp level, takes to pull the node from
V_lim to half of it against I.

The model is trimmed once, by the extracted run of the trim record: its frequency over the model's
frequency for the same stage current and wiring gives the frequency trim, and its stage current over
the bias model's current for the same converter gives the current trim. The sizing then solves for the
stage current that gives the target with the wiring estimate, and for the converter finger width that
gives that current at VCTRL 0.75 V.

On the committed sizing the trim run gave 199.14 MHz, and the untrimmed model reads 164.6 MHz for the
same stage current and wiring, so the frequency trim is 1.21. The model charges each node up to the
clamp level before the next stage switches, which overstates the delay. Charging only to the switching
point (the node voltage at which the next discharge device sinks the stage current, 0.699 V at tt) and
discharging from the clamp level to it reads 215 MHz at the sized stage current, against 165.3 MHz for
the full charge (scratch calculation with the sizing's stage model, 2026-12-26, not committed). The
two bracket the simulated frequency. The plan's form is kept, and the trim carries the difference. The
trim holds only for the block it was run on, so the trim record lists every size that a rule sets, and
the sizing refuses a clamp ratio, a clamp length or a ruled size that differs from the trim run's,
until that run is made again.

The start-up frequency comes from the closed-loop poles at the equilibrium, √3 gm / (2 (Co + 3 Cm)),
with gm the discharge device's, go the clamp's gm and every drain conductance, and Cm the discharge
device's gate-drain overlap, which joins each node to the next and loads the oscillating mode three
times (Ring Oscillator note, section 2, with that coupling added). It is printed, and it does not set
any size.

The sizing tables give each finger the drain and source diffusion that the schematic netlist gives it
(0.29 µm times the finger width), so the node capacitance holds the junctions as simulated (section
Start-up frequency below).

Bias model
~~~~~~~~~~

The reference current is solved on the tables: the converter MNV on VCTRL, its drain held by MNC,
whose gate vcn comes from the diode MNN at the current of MPN, all under the pfet diode MPD. The stage
current is the reference times the ratio of MPS to MPD. The vcn, vbc and start-up branches follow by
their ratios. The start-up pull-up MSP is 8 µm long, beyond the pfet tables, so its current is taken
from the 2 µm long entry scaled by length. The start-up capacitor MSR has its drain, source and body
on VDD and carries no DC current, so the model leaves it out.

Current budget
~~~~~~~~~~~~~~

The budget is summed at ff, 125 °C and 1.98 V, with the stage current and frequency of that corner from
the same models and trims: three stage sources, three interface loads, the bias branches, and C VDD f
of each output (10 fF and the output inverter's drains) at the corner's frequency. Each interface load
carries 0.53 of the stage current, the ratio of MRP's two 2/1.25 µm fingers to MPS's three 2/1 µm
fingers. The charge of r is drawn from the interface load, whose current is already counted. The
output inverters' crowbar current is not modelled, so the budget reads low by that much (supply
current split document).

Pushing budget
~~~~~~~~~~~~~~

The charge source and bias model (source model document) solves the written sizing's operating points
at 0.9, 1.0 and 1.1 times VDD at every corner and gives both half-range slopes of each line of the
pushing budget (RIMOS architecture, section Pushing budget): the reference current, the stage source
copy, the stage pair's charge on the loop node and the interface's charge on it. The sizing prints each
line against its budget (1.5, 1.0, 1.5 and 0.5 %/V on sky130A) and lists every line over its budget.
It refuses the sizing when the sum of the lines passes the specification's 6 %/V at any corner.

On the committed sizing the sum reaches 3.97 %/V at ss_cold, and two lines exceed their budget: the
pair's charge at every corner (1.53 to 1.90 %/V) and the stage copy at ss_cold and ff_hot (1.79 and
1.12 %/V). Both stand as listed misses in the pending list. The block's pushing row is met at
3.67 %/V at most, at ff_hot (the cycle sign-off run, section Run on the committed sizing).

The pair's charge follows the cascode MPC's width, because most of it is MPC's drain junction to its
n-well and its overlap. Scratch variants of the committed sizing, each run through ``rimos size``'s
saturation table and the charge source and bias model on 2026-12-26 (not committed), gave:

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Variant
     - pair charge, %/V
     - stage copy, %/V
     - least margin at ss_cold, 1.62 V
   * - committed (MPC 1.5 µm, MPB 0.84/4.5 µm)
     - 1.53 to 1.90
     - 0.64 to 1.79
     - MPS 57 mV
   * - MPC 1.0 µm
     - 1.05 to 1.30
     - 1.04 to 2.63
     - MPS 47 mV (fails)
   * - MPC 1.0 µm, MPB 0.42/4.5 µm (vbc lower)
     - not solved
     - not solved
     - MNK 72 mV, MPS 114 mV
   * - MPC 1.0 µm, MPB 0.84/8 µm
     - outside the tables
     - outside the tables
     - MNK 38 mV (fails)

A narrower MPC brings the pair's line under 1.5 %/V in the model, but it moves MPS closer to triode,
which raises the stage copy line and fails MPS's margin. A lower vbc restores MPS's margin, but with the
narrower diode the model finds no operating point of the vbc branch at tt, 1.62 V, where MNK then sits
close to triode, and the longer diode fails MNK's margin.
No variant was adopted, and the pair's line stays a listed miss.

Saturation table
~~~~~~~~~~~~~~~~

With ``--saturation FILE`` the command also writes a SPICE netlist of the sizing beside that file (each
device one kit instance with the schematic's diffusion and its fingers as the kit's ``mult`` and ``m``)
and runs the saturation table on it: every bias device, the stage source pair and the interface load at
ss, -40 °C, 1.62 V and ff, 125 °C, 1.98 V with the loop node at the clamp level, each 50 mV above
Vds,sat, and the currents over VDD (saturation table document). It exits 1 when a device is below
50 mV. ``make size`` writes ``build/ring3_sky130/saturation.txt`` this way. The netlist gives the same
currents as xschem's netlist of the committed schematics within 0.2 % (``tests/test_sizing.py``). On
2026-12-26, with MSR in the bias, ``python3 -m rimos.saturation`` on xschem's netlist printed the same
table as ``build/ring3_sky130/saturation.txt`` to the last digit.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Devices
     - Size, µm
     - Reason
   * - MPS
     - 3 × 2/1
     - the reference's finger and length, so the copy holds over the corners; three fingers carry 1.5
       times the reference, the ratio of the resizing for the frequency row (design review table,
       section Frequency after extraction)
   * - MPC
     - 3 × 1.5/0.35
     - keeps MPS 50 mV above Vds,sat at ss, -40 °C, 1.62 V at 1.5 times the current (row R2)
   * - MRC, MRP, MON, MOP
     - 2.4/0.15, 2 × 2/1.25, 0.42/0.15, 0.42/0.25
     - the interface (design review table, row H1): MRP carries 0.53 of the stage current, so that r
       reaches VDD within the loop node's low time at 125 °C and 1.98 V, and its 1.25 µm length keeps
       the trip margin of the slow cold mismatch samples. MRC at 2.4 µm pulls r down against that load
       at ss, -40 °C, 1.62 V. MON and MOP form an output inverter with fast edges (trip-window document)
   * - MNV
     - 3 × computed/3.5
     - the converter, long for its output resistance and near weak inversion at VCTRL 0.75 V (row R1)
   * - MNC, MPD, MPN, MNN
     - 4 × 4/1, 2 × 2/1, 2/1, 0.63/3
     - the reference's nfet cascode, pfet diode, and the vcn branch at half the reference (row R1)
   * - MPM, MNS, MNK, MPB
     - 2/2, 8/2, 8/2, 0.84/4.5
     - the vbc branch, its sink mirrored from a low-density diode (row R2)
   * - MSP, MSN, MSK, MSC, MSR
     - 0.42/8, 1/1, 0.42/2, 0.42/1, 2 × 4/4
     - the start-up branch (row C1). MSR is a pfet used as a capacitor, gate on su and every other
       terminal on VDD, which lifts su on every fast VDD ramp whatever charge vcn still holds (row S1)

Refusals
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row named
     - When
   * - ``startup``
     - the clamp ratio is not a whole number from 4 to 8, or no length keeps the 3-sigma loop-gain
       product above 8 and the clamp offset within 60 mV
   * - ``freq_typ``
     - the target lies outside what 0.2 to 5 times the trim run's stage current reaches, the converter
       would need fingers outside 0.42 to 4 µm, or the trim run was made with another clamp or another
       ruled size
   * - ``supply_current``
     - the budget exceeds the limit of the specification (150 µA)
   * - ``pushing``
     - the sum of the predicted pushing lines exceeds the limit of the specification (6 %/V) at a corner

An unknown kit (a test uses nokit), a kit without rules (ihp-sg13g2 until its design is sized), a missing
or garbled trim record or limits file, and a length outside the tables stop the command with exit code 2
as well.

Run on the committed sizing
---------------------------

``python3 -m rimos size --kit sky130A --out build/size_check.json`` printed, on 2026-12-26, and wrote a
file equal byte for byte to the committed sizing file:

.. code-block:: text

   rimos size --kit sky130A: target 200 MHz at tt after extraction, clamp ratio 6
     wiring estimate: 6.217 fF on each loop node, 1.861 fF on r
     clamp length      3-sigma offset   loop-gain product, nominal and 3-sigma, lowest corner
      0.15 um          78.8 mV           80.7    10.0 at ff_cold
      0.20 um          58.3 mV          123.5    23.9 at ss_cold   chosen
      0.25 um          47.1 mV          148.8    38.5 at ss_cold
      0.30 um          40.1 mV          153.8    53.1 at ss_cold
     trim from the start-up capacitor run of 2026-12-26 (signoff sim signoff/ring3_sky130.toml caps tran --corner tt on the extracted netlist, MRP at two fingers of 2/1.25 um, MRC 2.4 um wide, MOP 0.25 um long, start-up capacitor MSR, converter 3 x 2.02 um): frequency x1.2096, converter current x1.0137
     stage current 11.782 uA at tt, converter 3 x 2.03/3.5 um
     tt: clamp level 0.830 V, equilibrium 0.692 V, gm/go 4.89, Co 28.37 fF, gate-drain 1.24 fF
     tt: start-up 751.8 MHz (poles), settled 165.3 MHz (charge time), 200.0 MHz trimmed
     current budget at ff_hot, 1.98 V, 312.0 MHz (r's charge is the load's current; crowbar not modelled):
       stage sources        53.00 uA
       interface loads      28.27 uA
       outputs, C VDD f     19.40 uA
       bias reference       11.78 uA
       bias vcn              5.89 uA
       bias vbc              2.94 uA
       bias start-up         1.40 uA
       total               122.67 uA (limit 150)
     pushing by budget line, %/V, the half of larger magnitude (charge source and bias model):
       corner      reference   stage copy  pair charge    interface      sum
       line             1.50         1.00         1.50         0.50     6.00
       tt              0.256        0.929        1.679        0.017    2.880
       ss_cold         0.422        1.793        1.704        0.052    3.971
       ss_hot          0.359        0.699        1.905        0.005    2.967
       ff_cold         0.523        0.644        1.529        0.032    2.728
       ff_hot          0.815        1.118        1.728        0.009    3.670
       over its line: pair charge 1.68 at tt, stage copy 1.79 at ss_cold, pair charge 1.70 at ss_cold, pair charge 1.90 at ss_hot, pair charge 1.53 at ff_cold, stage copy 1.12 at ff_hot, pair charge 1.73 at ff_hot
   rimos: wrote build/size_check.json

The trim run is the start-up capacitor run of 2026-12-26, on the extracted netlist of the committed
block with the converter at 3 × 2.02 µm. It ran at 199.14 MHz, below the 200 MHz target, with a stage
current of 11.749 µA (``rimos.ifpush`` at tt, on the schematic netlist of the same block). The sizing
raises the stage current by 0.3 % to 11.782 µA and takes the converter to 3 × 2.03 µm. The generated
sizing first replaced the hand-sized file on 2026-12-26, when it moved the converter fingers from 2.0
to 2.03 µm.

Two whole runs of ``signoff run signoff/ring3_sky130.toml`` on 2026-12-26 are quoted here. The
generated-sizing sign-off run signed off the block first rebuilt from the generated sizing, with MRP at
one finger of 2/1 µm, MRC at 1.2/0.15 µm, MOP at 0.42/0.35 µm and no MSR. The cycle sign-off run signed
off the committed block and ended in SIGNOFF PASS. Every binding row was met in both:

.. list-table::
   :header-rows: 1
   :widths: 24 22 22 32

   * - Row
     - Generated-sizing sign-off run
     - Cycle sign-off run
     - Where, in the cycle sign-off run
   * - freq_typ
     - 200.31 MHz
     - 200.13 MHz
     - tt
   * - pushing
     - 3.415 %/V
     - 3.668 %/V
     - ff_hot
   * - supply_current
     - 123.08 µA
     - 132.25 µA
     - ff_hot, 1.98 V
   * - startup
     - 73.03 ns
     - 59.65 ns
     - ss_cold, 1.62 V
   * - startup_mc
     - 47.82 ns
     - 41.41 ns
     - tt, sample 18
   * - startup_mc_cold
     - 83.84 ns
     - 61.92 ns
     - ss_cold, 1.62 V, sample 25
   * - startup_mc_hot
     - no row yet
     - 42.94 ns
     - ss_hot, 1.98 V, sample 18
   * - startup_cycle
     - no row yet
     - 40.70 ns
     - ss_cold, 1.62 V, after 1.5 µs at 0 V
   * - cap_balance
     - 0.280 %
     - 1.21 %
     - tt
   * - loop_wiring
     - not recorded here
     - 6.2663 fF
     - tt
   * - area
     - 1760.8 µm²
     - 1961.9 µm²
     -
   * - duty_cycle (stretch, missed)
     - 60.5 to 72.7 %
     - 52.2 to 64.7 %
     - ff_cold to ss_hot

The frequency of the cycle sign-off run lies 0.06 % above the trimmed prediction of 200.0 MHz, and
its supply current 7.8 % above the budget (section Supply current below). The area grew with the pair
cell, which the wider MRC made 9.91 µm high instead of 8.71 µm, and the loop wires grew from 5.94 to
8.195 µm (loop-node wiring document).

Predicted against simulated
---------------------------

``python3 -m rimos.prediction signoff/ring3_sky130.toml`` compares the figures that ``rimos size``
wrote into the sizing file (its ``predicted`` entry) with simulations of the block. Run ``make views``
first, because the command simulates ``build/ring3_sky130/ring3_sky130.spice`` and refuses a netlist
that differs from the sizing file. ``make predict`` runs it with ``--csv build/prediction.csv``.
``--csv FILE`` writes the table as well, and ``--sizing FILE`` compares another sizing file with the
same netlist. The kick, settled and small-signal decks run two at a time, and the whole command took
95 s on 2026-12-26.

Every simulation must run and be read. When one fails, hangs or leaves an output that cannot be read,
the command prints the reason and exits with code 2, and no table is printed or written. A ``signoff
sim`` run that exits with code 1 has only judged a row as missed, and its figures are read all the
same. On 2026-12-26 the tran runs on the bare schematic and at ff_hot exited with 1.

Runs
~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Run
     - Simulates
     - Read
   * - kick deck
     - the schematic netlist at tt, with the sizing's wiring estimate as a lumped capacitor on each loop
       node and on each r, and 10 fF on each output. The transient starts from the operating point,
       the symmetric equilibrium, and one predicted start-up period later a charge of 0.02 aC is drawn
       from n1.
     - period and growth rate of n1 about its equilibrium
   * - settled deck
     - the same lumped ring, started with n1 at 0 V, 300 ns in 20 ps steps
     - frequency at n1's own mid-level over the whole periods from 100 ns, as the tran bench reads it,
       and n1's peak
   * - small-signal decks
     - the same lumped ring with all three loop nodes held at the equilibrium, AC at 1 MHz and at the
       simulated start-up frequency, once as drawn and once with every drain and source area set to
       zero
     - current drawn from each loop node per volt on n1
   * - ``signoff sim signoff/ring3_sky130.toml tran --corner tt --schematic``
     - the tran bench on the bare schematic
     - ``freq_typ``
   * - ``signoff sim signoff/ring3_sky130.toml tran --corner tt``
     - the tran bench on the extracted netlist
     - ``freq_typ``
   * - ``signoff sim signoff/ring3_sky130.toml tran --corner ff_hot --at vdd=1.98``
     - the tran bench on the extracted netlist
     - ``supply_current`` (the bench's ``idd_ua``)
   * - operating points
     - the schematic netlist at tt and 1.62, 1.8 and 1.98 V
     - reference and stage currents, and the reference and stage copy lines of the pushing budget
   * - ``signoff sim signoff/ring3_sky130.toml push --corner tt``
     - the push bench on the extracted netlist
     - ``pushing``

The start-up figures are read from the crossings of n1 minus its equilibrium voltage, from half a
predicted period after the kick until the swing first passes 2 % of the clamp level (16.6 mV). The
stage nfets sit near weak inversion at the equilibrium, so lobes of 20 to 50 mV are already 3 to 4 %
longer than the small ones, and a limit of 10 % of the clamp level would time part of the large-signal
swing. The kick starts the oscillation at a few µV, which leaves about four whole periods below the
limit. The reader needs at least two whole periods, takes each whole period from every second
crossing, and refuses periods more than 5 % from their mean. The growth rate is the slope of a line
fitted to the logarithms of the lobe heights, and every rate from one lobe to the next must lie within
10 % of it (or of 1 % of the angular frequency, if that is larger). The deck is refused when the three
loop nodes do not sit within 1 mV of each other or when n1 moves by more than 1 µV before the kick.

Results
~~~~~~~

``make predict`` made every figure below on 2026-12-26, on the committed sizing file (converter
fingers of 2.03 µm, stage current 11.782 µA, wiring estimate of 6.217 fF on each loop node and
1.861 fF on each r). The difference is the simulated figure against the predicted one.

.. list-table::
   :header-rows: 1
   :widths: 32 12 12 10 34

   * - Figure
     - Predicted
     - Simulated
     - Difference
     - Run, 2026-12-26
   * - start-up frequency at tt
     - 751.8 MHz
     - 795.5 MHz
     - +5.8 %
     - kick deck
   * - growth rate at tt
     - 1611 /µs
     - 1577 /µs
     - -2.1 %
     - kick deck
   * - settled frequency at tt, untrimmed
     - 165.3 MHz
     - 190.0 MHz
     - +14.9 %
     - settled deck
   * - settled frequency at tt, untrimmed
     - 165.3 MHz
     - 246.1 MHz
     - +48.9 %
     - ``signoff sim ... tran --corner tt --schematic``
   * - settled frequency at tt, untrimmed
     - 165.3 MHz
     - 200.1 MHz
     - +21.0 %
     - ``signoff sim ... tran --corner tt``
   * - settled frequency at tt, trimmed
     - 200.0 MHz
     - 190.0 MHz
     - -5.0 %
     - settled deck
   * - settled frequency at tt, trimmed
     - 200.0 MHz
     - 246.1 MHz
     - +23.1 %
     - ``signoff sim ... tran --corner tt --schematic``
   * - settled frequency at tt, trimmed
     - 200.0 MHz
     - 200.1 MHz
     - +0.1 %
     - ``signoff sim ... tran --corner tt``
   * - supply current at ff, 125 °C, 1.98 V
     - 122.7 µA
     - 132.2 µA
     - +7.8 %
     - ``signoff sim ... tran --corner ff_hot --at vdd=1.98``
   * - clamp level at tt (peak of n1)
     - 0.8304 V
     - 0.8286 V
     - -0.2 %
     - settled deck
   * - pushing at tt, reference line
     - 0.256 %/V
     - 0.408 %/V
     - +59.1 %
     - operating points of the schematic netlist at 1.62, 1.8 and 1.98 V
   * - pushing at tt, stage copy line
     - 0.929 %/V
     - 1.005 %/V
     - +8.3 %
     - the same operating points
   * - pushing at tt, block (sum of the lines)
     - 2.880 %/V
     - 2.970 %/V
     - +3.1 %
     - ``signoff sim ... push --corner tt``

The extracted tran run at tt gave 200.127 MHz, the frequency of the cycle sign-off run, and its ff_hot
run at 1.98 V 132.248 µA, the supply current of that run. The trimmed settled frequency lies within 0.1
% of the extracted netlist. The trim run was made on the same block with the converter at 2.02 µm
(199.14 MHz), so this agreement shows the model's step to 2.03 µm and is no independent check of the
trim. The untrimmed charge-time model reads 14.9 % below the lumped schematic, which carries the same
wiring estimate (section Stage current). The bare schematic has no wiring, so it runs far faster than
either prediction. It is listed to show what the wiring costs, not to judge the model.

The pushing lines come from the charge source and bias model (source model document). The stage copy
and the block lie within 8.3 % and 3.1 % of their simulations. The reference line reads 0.15 %/V low,
1.6 times below its operating points, which the model's 0.1 V grid near the converter's saturation edge
does not resolve (source model document). The pair's and the interface's node charge have no
simulation in this command, because each needs ring runs of a minute or more a corner. The ring runs
recorded in the pushing budget document (section Where the rest comes from) put the pair's charge at
1.84 to 1.88 %/V against the model's 1.68 to 1.73 at tt, ss_cold and ff_hot.

Start-up frequency
~~~~~~~~~~~~~~~~~~

The command prints the stage at the equilibrium, from the sizing's models and from the small-signal
decks (``make predict``, 2026-12-26):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - At the equilibrium
     - Sizing
     - Simulated
   * - loop-node voltage
     - 0.6916 V
     - 0.6907 V
   * - gm, at 1 MHz
     - 175.1 µS
     - 175.0 µS
   * - go, at 1 MHz
     - 35.83 µS
     - 35.88 µS
   * - go, at 795 MHz
     - 35.83 µS
     - 47.79 µS
   * - Co of n1 with its neighbours held
     - 28.37 fF
     - 28.24 fF
   * - the same, every drain and source area set to zero
     -
     - 25.28 fF
   * - Co of the three-phase mode (Co + 3 Cm in the sizing)
     - 32.10 fF
     - 30.04 fF
   * - √3 gm / (2 Co)
     - 751.8 MHz
     - 802.9 MHz
   * - pole, imaginary part
     - 751.8 MHz
     - 793.1 MHz
   * - pole, real part
     - 1611 /µs
     - 1536 /µs

The held runs couple n1 to the next loop node by 2.49 fF and to the previous one by 1.11 fF, and the
drain junctions add 2.96 fF to the held node. The sizing counts the coupling as three times MD's
gate-drain overlap (3.72 fF), where the three-phase mode sees half the sum of the two couplings
(1.80 fF). Its mode capacitance therefore reads 2.1 fF high, and the kick deck runs 5.8 % faster than
the prediction.

On the generated sizing the prediction lay 2.7 % below the kick deck (753.5 against 774.1 MHz, on
2026-12-26), because the held node then carried 1.15 fF more than the sizing's Co and offset most of
the extra coupling. On the committed block the held node carries 1.2 fF less than it did then, with
0.08 fF more lumped wiring. MRN's drain now sits at 95 mV at the equilibrium instead of 36 mV, with
the larger load current through MRC (operating point of the small-signal deck, scratch run of
2026-12-26, not committed). MRN is then closer to saturation, which is a likely part of the drop, but
the drop was not split by device.

A first version of the sizing swept its tables on fingers without drain and source diffusion and left
out the coupling between loop nodes. It put Co at 24.98 fF and the start-up frequency at 965.3 MHz,
19.8 % above the kick deck, and the kick-deck test failed (2026-12-26). The sizing tables now carry
the schematic's diffusion, and the pole formula takes the overlap Cm as a coupling.

Supply current
~~~~~~~~~~~~~~

The budget reads 7.8 % low on the committed block (122.67 against 132.25 µA at ff, 125 °C, 1.98 V).
The split below was made by ``signoff sim signoff/ring3_sky130.toml split --corner ff_hot --at
vdd=1.98`` on 2026-12-26 on the committed block (supply current split document):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Group
     - Budget, µA
     - Split, µA
   * - stage sources
     - 53.00
     - 52.25
   * - interface loads
     - 28.27
     - 26.86
   * - output inverters
     - 19.40
     - 27.99 (18.49 loads, 2.23 crowbar, 7.27 own)
   * - bias
     - 22.01
     - 25.14
   * - block
     - 122.67
     - 132.24

The output inverters' own charge and crowbar (9.5 µA) and the bias branches (3.1 µA) make up most of
the difference. The budget counts the 10 fF loads and the inverters' drains at the corner's frequency,
and the bias branches at the model's currents. On the generated-sizing block, with a third of the stage
current in each load, the same split gave 123.08 µA against a budget of 111.94 µA.
