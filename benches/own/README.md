# Own start-up and tuning checks

ring3_bias has a start-up branch (MSP, MSN, MSK, MSC, MSR) that pulls the vbp diode node and vbc down while the cascode gate vcn is low. MSR is a pfet wired as a capacitor from the start-up node su to VDD, which lifts su with every fast VDD ramp, so that the start-up kick does not depend on the charge that a short power-down leaves on vcn. These checks show that the bias leaves its zero-current state and that the ring then runs, after a slow supply ramp and after a step on VCTRL, and they measure the range over which VCTRL tunes the frequency. Sign-off does not run them. The templates in this folder are the ngspice decks, and `rimos.startcheck` and `rimos.tuning` fill them in, run them and judge the results.

## Running the checks

You run both checks on the block's netlist:

    python3 -m rimos.startcheck build/ring3_sky130/ring3_sky130.spice
    python3 -m rimos.tuning build/ring3_sky130/ring3_sky130.spice

`make own` does the same. The corners come from `signoff/ring3_sky130.limits.toml`. Each run gets its own folder under `build/own/`, and two ngspice processes run at a time, each on one thread. Each check prints every run with its time, then a result table, and exits non-zero on any miss or on any run that fails or leaves no readable output. `--corner` and `--vdd` restrict a check to some points. `--span LOW HIGH` makes `rimos.tuning` simulate a wider VCTRL span, while its verdict stays on the limits below. `rimos.tuning` also prints the mean VDD current of every point and, for each corner and supply, the current at 0.70 and 0.85 V and the largest over the sweep. The current has no limit, and a point whose current can't be read fails. On 2 workers `rimos.startcheck` takes about 5 minutes and `rimos.tuning` about 3 minutes.

## Benches

| Template | Circuit | Runs |
|---|---|---|
| `bias_tran.sp.j2` | the top cell with every stage input tied to VSS and the bias fed through a 0 V source (`Vbias`) | 20 ns and 1 ms VDD ramps, VCTRL step |
| `bias_dc.sp.j2` | the same circuit | VDD swept up from 0 V, VCTRL swept for the saturation margins |
| `block_tran.sp.j2` | ring3_sky130 with 10 fF on each output | VCTRL step, frequency and supply current at each VCTRL point |

The bias benches copy the instances of ring3_sky130 from the netlist, so vbp, vbc and vcn carry exactly the gates that the block hangs on them. With every stage input at VSS each loop node rests at its clamp level, the highest level it reaches while the ring runs, which is the worst point for the stage source pair. This lets a 1 ms ramp run in about 5 s, where the whole ring would take several hours.

The bias transient uses Gear integration. With the trapezoidal rule the steady current through `Vbias` carried a 5 to 10% error that changed with the time step.

## Limits

| Check | Corners and supplies | Passes when |
|---|---|---|
| slow ramp | every corner at 1.62, 1.8 and 1.98 V | after VDD ramps from 0 V in 1 ms with VCTRL at 0.75 V, the MPD current and the bias supply current are within 20% of their values after a 20 ns ramp, and the 20 ns value of the MPD current is at least 1 µA |
| VCTRL step, bias | every corner at 1.62, 1.8 and 1.98 V | VDD ramps in 20 ns with VCTRL at 0 V, and 1 µs later VCTRL steps to 0.75 V in 1 ns. The MPD current enters the 20% band around its 20 ns ramp value no later than 1 µs after the step and stays there for the 2 µs run |
| VCTRL step, block | every corner at 1.62 V, and tt at 1.8 V | the bias settles as above, and from no later than 300 ns after that OUT1, OUT2 and OUT3 each swing below 10% and above 90% of VDD in every period to the end of the run, with at least 3 such periods |
| tuning | every corner at 1.62 and 1.98 V | over VCTRL from 0.70 to 0.85 V in 50 mV steps, each step raises the frequency on n1 by at least 3%, f(0.85 V)/f(0.70 V) is at least 2.0, and MNV and the MPS of every stage stay at least 50 mV above Vds,sat |

The DC sweep of VDD is printed beside the slow ramp as `dc/slow` but is not judged. It follows one solution branch from 0 V, as a very slow ramp would.

The frequency is taken from the rising crossings of n1 at its own mid-level in the second half of the run. At least 10 periods are needed, the mean of the early periods must match the mean of the late ones within 1%, and the longest and shortest period may differ by at most 5% of the mean. A run that misses this is repeated at twice the length, from 400 ns up to 3.2 µs, and then counts as failed. A ring that stops more than two periods before the end of the run fails at once.

The tuning range is the widest one that the block met at every corner and supply in a sweep from 0.65 to 0.90 V. At 0.65 V the ring has no settled frequency at ss_cold and ff_cold with 1.98 V, and MPS sits 35 mV above Vds,sat at ss_cold with 1.62 V. At 0.90 V and 1.62 V, MNV or MPS comes within 50 mV of Vds,sat at tt, ss_cold, ss_hot and ff_cold.
