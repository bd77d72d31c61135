# Split cases

The waveform files `waves*.txt` are written by `write_waves.py` in this folder:

    python3 tests/cases/split/write_waves.py

The netlists `tiny.spice`, `nomatch.spice`, `capacitor.spice`, `capacitor_nomatch.spice` and `garbled.spice` are typed
out for the tests.
