# Waveform cases of the split
from pathlib import Path

HERE = Path(__file__).resolve().parent
STOP_NS = 300
STEP_NS = 2.5

# Samples of one 10 ns period of n1, in uA, at phases 0, 1/4, 1/2 and 3/4. The
# rows fall on these quarter periods, so the trapezoidal mean over whole
# periods is the mean of the four segments' midpoints.
CURRENTS = {
    "vmeter_x0_d": (10, 10, 10, 10),
    "vmeter_x0_b": (0.01, 0.01, 0.01, 0.01),
    "vmeter_x1_s": (12, 12, 12, 12),
    "vmeter_x1_b": (0, 0, 0, 0),
    "vmeter_x2_b": (0, 0, 0, 0),
    "vmeter_x3_s": (10, 7, 4, 7),
    "vmeter_x3_b": (0, 0, 0, 0),
    "vmeter_x4_d": (7, 7, 7, 7),
    "vmeter_x4_b": (0, 0, 0, 0),
    "vmeter_x5_s": (30, 10, 0, 10),
    "vmeter_x5_b": (0, 0, 0, 0),
    "vsink_x6_d": (0, 10, 30, 10),
    "vmeter_x7_s": (5, 5, 5, 5),
    "vmeter_x7_b": (0, 0, 0, 0),
    "vmeter_x8_d": (1, 1, 1, 1),
    "vmeter_x8_b": (0, 0, 0, 0),
    "vmeter_cw0_2": (2, 0, -2, 0),
    "vmeter_cw1_1": (-4, 0, 4, 0),
}


def write(name, period_ns=4 * STEP_NS, supply_scale=1.0, drop=()):
    names = [meter for meter in CURRENTS if meter not in drop]
    header = ["time", "v(vdd)", "v(x1.n1)", "v(out1)", "v(out2)", "v(out3)", "i(vsupply)"]
    header += [f"i(v.x1.{meter})" for meter in names]
    rows = []
    for index in range(round(STOP_NS / STEP_NS) + 1):
        time = index * STEP_NS

        # Loop node as a triangle from 0 to 1.8 V, currents held at phase 0 for other periods
        fraction = (time / period_ns) % 1
        loop = 1.8 * (2 * fraction if fraction < 0.5 else 2 - 2 * fraction)
        phase = index % 4 if period_ns == 4 * STEP_NS else 0
        currents = [CURRENTS[meter][phase] * 1e-6 for meter in names]

        # Supply as the sum of every VDD meter, drop or not
        supplied = -sum(CURRENTS[meter][phase] for meter in CURRENTS if meter.startswith("vmeter")) * 1e-6 * supply_scale
        rows.append([time * 1e-9, 1.8, loop, 0.0, 0.9, 1.8, supplied, *currents])

    lines = [" ".join(f"{word:<19}" for word in header)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(rows)} rows, {len(header)} columns")


if __name__ == "__main__":
    write("waves.txt")
    write("waves_inside.txt", supply_scale=1.0009)
    write("waves_outside.txt", supply_scale=1.0011)
    write("waves_nometer.txt", drop=("vmeter_x8_d",))
    write("waves_short.txt", period_ns=90)
