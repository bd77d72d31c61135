# Cases of the summary

`tran_*`, `push_*` and `startup_*` are the output of `signoff sim signoff/ring3_sky130.toml BENCH --corner tt --samples 0`, with `--schematic` for the `_schematic` files, as printed by `python3 -m rimos.summary signoff/ring3_sky130.toml` on 2026-12-26 on the committed sizing.

`tran_not_measured.txt` is the output of the same tran run on the schematic after a 1 Ω resistor was added from the stage output to VSS in the built netlist, so the ring does not oscillate. `signoff_error.txt` is signoff's message for a schematic that calls a missing subcircuit. `garbled_row.txt` and `garbled_figure.txt` are `tran_schematic.txt` with the punctuation of its freq_typ row line, or the digits of its first frequency, changed by sed.
