# RIMOS

RIMOS sizes ring oscillators from their closed-loop poles and a model of the current sources' output
resistance, and proves the result on one block: `ring3_sky130`, a three-stage ring on sky130A at 1.8 V.
Each stage charges its loop node from a cascode pfet source and clamps it with a small diode-connected
nfet. Interface stages restore full swing on the three outputs, and a bias block sets the stage current
from VCTRL.

VCTRL must come from a source referred to VSS that does not follow VDD. The frequency moves by about
2 MHz per mV of VCTRL near 0.75 V (VCTRL tuning check on the schematic at tt, 1.98 V, 2026-12-26:
151.5 MHz at 0.70 V, 247.3 MHz at 0.75 V and 362.3 MHz at 0.80 V), so the pushing figures hold only
with VCTRL held fixed. A resistor divider from VDD, which moves 0.75 V by 0.42 V per volt of VDD, would
push the frequency by about 350 %/V against the specification's 6 %/V.

## Fresh machine

Run the whole flow on sky130A (the sizing from the models, which must equal the committed sizing file,
and its saturation table, then schematic, netlist, layout and LEF, the guard-ring check, the block's
figures at tt on its extracted netlist beside those of its schematic, and the sizing's predictions
against simulations):

    pip install -e . && make

Run the tests, then the sign-off of what was just built:

    pip install -e . && make test

`.ci/run` does the same from a clean clone and installs what it uses first.

## Tools

The flow calls these as installed, with `PDK_ROOT` pointing at the kits (default `/opt/pdk`):

| Tool | Used for |
|---|---|
| ngspice | every simulation, one thread a run |
| xschem | the LVS netlist from the committed schematics, in batch mode |
| Magic | layout, GDS and LEF from `designs/ring3_sky130/layout/ring3_sky130.tcl` |
| KLayout (Python module `klayout`) | the guard-ring check on the GDS |
| netgen | LVS, run by `signoff` |
| `signoff` | the project's sign-off (`signoff help`) |

`signoff` judges the block against the locked specification in `signoff/ring3_sky130.limits.toml`. Only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, the list of items not met or not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| `rimos/` | the tool and its templates, and `checks/` for the own layout checks |
| `designs/ring3_sky130/` | sizing file, xschem schematics and symbols, Magic script |
| `benches/` | ngspice benches run by sign-off, and `own/` for the project's own checks |
| `signoff/` | sign-off configuration, locked specification and pending list |
| `tests/` | pytest suites, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | sizing, charge source and bias model, design review table, saturation table, trip window, interface pushing, pushing budget, supply current split, loop-node wiring, pair cell sizes, guard ring, VCTRL tuning check, reference ring, device tables |

## Make targets

| Target | Does |
|---|---|
| `make` | sizing and its saturation table, views, guard-ring check, summary at tt, predicted against simulated |
| `make size` | `rimos size` into `build/ring3_sky130/sizing.json`, compared with the committed sizing file, and its saturation table in `build/ring3_sky130/saturation.txt` |
| `make predict` | the sizing's predicted start-up and settled frequency, clamp level and supply current against simulations of the block (`doc/sizing.rst`); it exits 2 when a run fails or cannot be read |
| `make summary` | tran, push and startup benches at tt through `signoff sim`, on the schematic and on the extracted layout, with the change between them. It exits 0 when every run was read, missed rows included, and 1 when a run fails or cannot be read |
| `make views` | schematic, netlist, layout, LEF |
| `make check-layout` | the guard-ring check on the GDS: a closed p+ tap ring must hold every device of the bias in its hole (KLayout) |
| `make saturation` | the saturation table at ss, -40 °C, 1.62 V and ff, 125 °C, 1.98 V, on xschem's netlist |
| `make tripwindow` | the interface trip window (clamp level, trip point, low level in oscillation) at every corner, 1.62 and 1.98 V |
| `make own` | the own start-up and VCTRL tuning checks at every corner (slow) |
| `make cyclemc` | the start-up after a short power-down in 20 mismatch samples at ss, -40 °C, 1.62 V (`signoff/ring3_sky130_cycle.toml`, slow) |
| `make ifpush` | the interface's own pushing with an ideal stage current at every corner (slow) |
| `make pushbudget` | the pushing budget at every corner, from the sign-off run's values and the table of `make ifpush` |
| `make tables` | the device tables in `rimos/tables/` and the sizing's in `rimos/tables/sizing/`, swept again in ngspice |
| `make pairsweep` | the pair cell's size sweep and random sample, each sizing through `make views` and `signoff run --only drc,lvs` in a scratch copy (slow; `doc/pair_cell.rst`) |
| `make test` | pytest, then `signoff run signoff/ring3_sky130.toml` |

## Tool commands

| Command | Does |
|---|---|
| `rimos size --kit sky130A` | sizes the block from the device tables, the wiring estimate and one trim run, and writes its sizing file (`doc/sizing.rst`) |
| `python3 -m rimos.wire DESIGN` | prints the wiring estimate of each loop node and of r before layout |
| `python3 -m rimos.source SIZING` | the charge source and bias model: branch currents over VDD, output resistances and node charge at every corner; `--pushing` prints each line of the pushing budget predicted beside measured (`doc/source.rst`) |
| `python3 -m rimos.prediction CONFIG` | the sizing's predictions against simulations of the block (`make predict`) |
| `rimos schematic SIZING` | writes the xschem schematics and symbols of a sizing file |
| `rimos layout-params SIZING OUT` | writes the Tcl sizing file that the Magic script reads |
| `rimos reference` | simulates the reference ring of the Ring Oscillator note and prints its period beside the pole formula's |
| `python3 -m rimos.devices` | writes a device table (gm, gds, Cgg, Cdd over Vgs, Vds and length) from ngspice sweeps |
| `python3 -m rimos.summary CONFIG` | prints the figures and rows of the tran, push and startup benches at tt on the schematic and on the extracted layout (`make summary`) |
| `python3 -m rimos.split` | splits the block's supply current by branch group on the extracted netlist (the `split` bench, `doc/current_split.rst`) |
| `python3 -m rimos.pushbudget` | judges the reference, stage copy and interface against their pushing-budget lines at every corner (`doc/pushing_budget.rst`) |
