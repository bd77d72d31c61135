# Guard ring round the bias
import argparse
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype of each drawn layer
LAYERS = {
    "sky130A": {
        "diff": (65, 20),
        "tap": (65, 44),
        "poly": (66, 20),
        "nwell": (64, 20),
        "psdm": (94, 20),
    },
}


class GuardRingError(RuntimeError):
    pass


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from error
    return layout


def layer_region(layout, cell, layers, name, bias_index=None):
    layer = layout.find_layer(*layers[name])
    region = db.Region()
    if layer is None:
        return region
    shapes = cell.begin_shapes_rec(layer)
    while not shapes.at_end():
        # Keep only shapes under an instance of the bias cell
        path = shapes.path()
        if bias_index is None or any(element.cell_inst().cell_index == bias_index for element in path):
            if shapes.shape().is_box() or shapes.shape().is_polygon() or shapes.shape().is_path():
                region.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return region.merged()


def microns(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


# Find the tap rings and the bias devices, and judge them
def check(path, cell_name, bias_name, kit="sky130A"):
    if kit not in LAYERS:
        raise GuardRingError(f"no layer table for kit {kit}")
    layers = LAYERS[kit]
    layout = read_layout(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise GuardRingError(f"{path}: no cell {cell_name}")
    bias = layout.cell(bias_name)
    if bias is None:
        raise GuardRingError(f"{path}: no cell {bias_name}")
    if bias.cell_index() not in cell.called_cells():
        raise GuardRingError(f"{path}: {bias_name} is not placed in {cell_name}")
    dbu = layout.dbu

    # Take each device of the bias as its whole diffusion under a gate
    poly = layer_region(layout, cell, layers, "poly", bias.cell_index())
    devices = layer_region(layout, cell, layers, "diff", bias.cell_index()).interacting(poly)
    if devices.is_empty():
        raise GuardRingError(f"{path}: {bias_name} has no device (diffusion under poly)")
    print(f"guardring: {devices.count()} device diffusions under {bias_name}, {microns(devices.bbox(), dbu)}")

    # Merge the substrate tap of the whole block, which is tap under p+ implant outside n-well
    taps = (layer_region(layout, cell, layers, "tap") & layer_region(layout, cell, layers, "psdm")) - \
        layer_region(layout, cell, layers, "nwell")
    rings = [polygon for polygon in taps.each_merged() if polygon.holes() > 0]
    print(f"guardring: {taps.count()} p+ tap polygons, {len(rings)} with a hole")

    # Look for a hole that holds every device
    best = None
    for polygon in rings:
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            held = devices.inside(inside).count()
            if held == devices.count():
                print(f"guardring: the ring at {microns(polygon.bbox(), dbu)} holds every device of {bias_name}"
                      f" in its hole {microns(inside.bbox(), dbu)}")
                return True, "closed ring round the bias"
            if best is None or held > best[0]:
                best = (held, polygon)
    if best is None:
        return False, "no closed p+ tap ring in the block"
    held, polygon = best
    return False, (f"no p+ tap ring holds every device of {bias_name}; the ring at {microns(polygon.bbox(), dbu)}"
                   f" holds {held} of {devices.count()}")


# Command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rimos.checks.guardring",
                                     description="Check that a closed p+ tap ring surrounds every bias device.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True, help="top cell of the block")
    parser.add_argument("--bias", required=True, help="cell whose devices the ring must surround")
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)
    try:
        passed, reason = check(args.gds, args.cell, args.bias, args.kit)
    except GuardRingError as error:
        print(f"guardring: FAIL, {error}")
        return 1
    print(f"guardring: {'PASS' if passed else 'FAIL'}, {reason}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
