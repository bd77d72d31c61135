# Guard-ring test layouts
#
# Writes small sky130A GDS files into the folder given: a top cell "block" with a
# cell "bias" of a few devices (poly across diffusion) and a p+ tap ring drawn in one
# of them. Units are nanometres.
import sys
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
PSDM = (94, 20)

# Ring of 0.3 um tap round (0, 0) to (10, 8) um, centre lines inset 0.15 um
RING = (-300, -300, 10300, 8300)
WIDTH = 300


def device(cell, layout, x, y):
    cell.shapes(layout.layer(*DIFF)).insert(db.Box(x, y, x + 1000, y + 420))
    cell.shapes(layout.layer(*POLY)).insert(db.Box(x + 400, y - 130, x + 550, y + 550))


def ring(cell, layout, box=RING, gap=0, layers=(TAP, PSDM)):
    x1, y1, x2, y2 = box
    sides = [
        db.Box(x1, y1, x2, y1 + WIDTH),
        db.Box(x1, y2 - WIDTH, x2, y2),
        db.Box(x1, y1, x1 + WIDTH, y2),
        # A gap cuts the east side at mid-height
        db.Box(x2 - WIDTH, y1, x2, (y1 + y2 - gap) // 2),
        db.Box(x2 - WIDTH, (y1 + y2 + gap) // 2, x2, y2),
    ]
    for layer in layers:
        for side in sides:
            cell.shapes(layout.layer(*layer)).insert(side)


# Block with the bias placed at an offset
def block(devices=((1000, 1000), (6000, 5000))):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    bias = layout.create_cell("bias")
    for x, y in devices:
        device(bias, layout, x, y)
    top.insert(db.CellInstArray(bias.cell_index(), db.Trans(db.Trans.R0, 20000, 30000)))
    return layout, top, bias


def write(layout, folder, name):
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    print(f"make_cases: wrote {path}")


def main(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)

    # Intact ring in the bias cell, and the same ring drawn in the top cell
    layout, top, bias = block()
    ring(bias, layout)
    write(layout, folder, "intact")
    layout, top, bias = block()
    x1, y1, x2, y2 = RING
    ring(top, layout, box=(x1 + 20000, y1 + 30000, x2 + 20000, y2 + 30000))
    write(layout, folder, "intact_top")

    # Ring with a 0.3 um gap
    layout, top, bias = block()
    ring(bias, layout, gap=300)
    write(layout, folder, "gap")

    # No ring, and a ring of n+ tap inside n-well
    layout, top, bias = block()
    write(layout, folder, "noring")
    layout, top, bias = block()
    ring(bias, layout, layers=(TAP, PSDM, NWELL))
    write(layout, folder, "inwell")

    # Device outside the hole, and devices 10 nm inside the hole's edge and 10 nm into the ring
    layout, top, bias = block(devices=((1000, 1000), (6000, 5000), (12000, 1000)))
    ring(bias, layout)
    write(layout, folder, "outside")
    for name, x in (("edge_inside", 8990), ("edge", 9010)):
        layout, top, bias = block(devices=((1000, 1000), (x, 5000)))
        ring(bias, layout)
        write(layout, folder, name)

    # Two rings that each hold part of the bias, the fuller one first or last
    for name, boxes in (("two_fuller_first", [(-300, -300, 7300, 8300), (8000, -300, 10300, 8300)]),
                        ("two_fuller_last", [(8000, -300, 10300, 8300), (-300, -300, 7300, 8300)])):
        layout, top, bias = block(devices=((1000, 1000), (4000, 3000), (6000, 5000), (8600, 1000)))
        for box in boxes:
            ring(bias, layout, box=box)
        write(layout, folder, name)

    # Bias without devices
    layout, top, bias = block(devices=())
    ring(bias, layout)
    write(layout, folder, "nodevices")

    # Garbled file
    path = Path(folder) / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    print(f"make_cases: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1])
