# xschem views
import os
from pathlib import Path

import jinja2

from .design import SizingError, load_sizing

TEMPLATES = Path(__file__).resolve().parent / "templates"

KIT_SYMBOLS = {"nfet_01v8": "sky130_fd_pr/nfet_01v8.sym", "pfet_01v8": "sky130_fd_pr/pfet_01v8.sym"}

PIN_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}

# Kit symbol pins
# Offsets are those of the B boxes in the kit's nfet_01v8.sym and pfet_01v8.sym, where the
# pfet has source on top and drain below. Each entry gives the pin and the end of its stub.
DEVICE_PINS = {
    "nfet_01v8": {"d": ((20, -30), (20, -70)), "g": ((-20, 0), (-60, 0)),
                  "s": ((20, 30), (20, 70)), "b": ((20, 0), (170, 0))},
    "pfet_01v8": {"d": ((20, 30), (20, 70)), "g": ((-20, 0), (-60, 0)),
                  "s": ((20, -30), (20, -70)), "b": ((20, 0), (170, 0))},
}

# Grid pitches
PORT_PITCH = 40
DEVICE_COLUMNS = 4
DEVICE_PITCH = (360, 260)
DEVICE_ORIGIN = (300, 0)
INSTANCE_PITCH = (480, 60)
INSTANCE_ORIGIN = (400, 0)
PIN_PITCH = 20
STUB = 40
BOX_HALF_WIDTH = 100
PIN_LENGTH = 20


def number(value):
    return f"{value:.12g}"


def label(x, y, net, side):
    # Turn the label so its text runs away from the pin
    rotation, flip = {"left": (0, 0), "right": (0, 1), "up": (1, 0), "down": (3, 0)}[side]
    return {"x": x, "y": y, "net": net, "rotation": rotation, "flip": flip}


def side_of(start, end):
    (x1, y1), (x2, y2) = start, end
    if x2 < x1:
        return "left"
    if x2 > x1:
        return "right"
    return "up" if y2 < y1 else "down"


def check_cells(sizing):
    cells = sizing["cells"]
    if sizing["block"] not in cells:
        raise SizingError(f"block {sizing['block']} is not among the cells")
    for cell, body in cells.items():
        for device in body.get("devices", []):
            if device["type"] not in KIT_SYMBOLS:
                raise SizingError(f"{cell}.{device['name']}: no xschem symbol for type {device['type']}")
        for instance in body.get("instances", []):
            for key in ("name", "cell", "pins"):
                if key not in instance:
                    raise SizingError(f"{cell}.{instance.get('name', '?')} has no '{key}'")
            if instance["cell"] not in cells:
                raise SizingError(f"{cell}.{instance['name']}: unknown cell {instance['cell']}")
            ports = cells[instance["cell"]]["ports"]
            if len(instance["pins"]) != len(ports):
                raise SizingError(f"{cell}.{instance['name']}: {len(instance['pins'])} pins "
                                  f"for the {len(ports)} ports of {instance['cell']}")

        # Refuse repeated names
        names = [item["name"] for item in body.get("devices", []) + body.get("instances", [])]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise SizingError(f"{cell}: repeated name {', '.join(repeated)}")

    # Refuse a cell that holds itself
    def descend(cell, path):
        if cell in path:
            raise SizingError(f"cell {cell} holds itself ({' > '.join(path + [cell])})")
        for instance in cells[cell].get("instances", []):
            descend(instance["cell"], path + [cell])

    for cell in cells:
        descend(cell, [])


def port_directions(sizing, cell, known=None):
    known = {} if known is None else known
    if cell in known:
        return known[cell]
    body = sizing["cells"][cell]
    found = {port: set() for port in body["ports"]}

    # Collect device terminals
    for device in body.get("devices", []):
        for terminal, kind in (("d", "out"), ("s", "inout"), ("b", "inout")):
            if device[terminal] in found:
                found[device[terminal]].add(kind)

    # Collect sub-cell ports
    for instance in body.get("instances", []):
        inner = port_directions(sizing, instance["cell"], known)
        inner_ports = sizing["cells"][instance["cell"]]["ports"]
        for net, port in zip(instance["pins"], inner_ports):
            if net in found:
                found[net].add(inner.get(port, "in"))

    # Rank supplies above outputs
    directions = {}
    for port, kinds in found.items():
        directions[port] = "inout" if "inout" in kinds else "out" if "out" in kinds else "in"
    known[cell] = directions
    return directions


def symbol_pins(ports, directions):
    # Put outputs on the right and the rest on the left
    left = [port for port in ports if directions[port] != "out"]
    right = [port for port in ports if directions[port] == "out"]

    # Keep the sizing's port order in the B boxes, which sets the .subckt order
    pins = []
    for port in ports:
        if port in left:
            x, row, side = -BOX_HALF_WIDTH - PIN_LENGTH, left.index(port), "left"
        else:
            x, row, side = BOX_HALF_WIDTH + PIN_LENGTH, right.index(port), "right"
        pins.append({"name": port, "dir": directions[port], "x": x, "y": row * PIN_PITCH, "side": side})
    rows = max(len(left), len(right), 1)
    box = {"left": -BOX_HALF_WIDTH, "right": BOX_HALF_WIDTH, "top": -PIN_PITCH, "bottom": rows * PIN_PITCH}
    return pins, box


def cell_ports(sizing, cell, directions):
    return [{"x": 0, "y": index * PORT_PITCH, "net": port, "symbol": PIN_SYMBOLS[directions[port]]}
            for index, port in enumerate(sizing["cells"][cell]["ports"])]


def place_devices(devices):
    placed, wires, labels = [], [], []
    for index, device in enumerate(devices):
        # Fill the device grid row by row
        column, row = index % DEVICE_COLUMNS, index // DEVICE_COLUMNS
        x = DEVICE_ORIGIN[0] + column * DEVICE_PITCH[0]
        y = DEVICE_ORIGIN[1] + row * DEVICE_PITCH[1]
        placed.append({"x": x, "y": y, "name": device["name"], "type": device["type"],
                       "symbol": KIT_SYMBOLS[device["type"]], "w": number(device["w"]),
                       "l": number(device["l"]), "mult": int(device["fingers"])})

        # Stub and label every terminal
        for terminal, (pin, end) in DEVICE_PINS[device["type"]].items():
            start = (x + pin[0], y + pin[1])
            stop = (x + end[0], y + end[1])
            wires.append({"x1": start[0], "y1": start[1], "x2": stop[0], "y2": stop[1], "net": device[terminal]})
            labels.append(label(*stop, device[terminal], side_of(start, stop)))
    return placed, wires, labels


def place_instances(body, symbols):
    # Stack instances of one cell in a column
    placed, wires, labels = [], [], []
    columns = list(dict.fromkeys(instance["cell"] for instance in body.get("instances", [])))
    heights = {column: 0 for column in columns}
    for instance in body.get("instances", []):
        pins, box = symbols[instance["cell"]]
        column = columns.index(instance["cell"])
        x = INSTANCE_ORIGIN[0] + column * INSTANCE_PITCH[0]
        y = INSTANCE_ORIGIN[1] + heights[instance["cell"]] - box["top"]
        heights[instance["cell"]] += box["bottom"] - box["top"] + INSTANCE_PITCH[1]
        placed.append({"x": x, "y": y, "name": instance["name"], "symbol": f"{instance['cell']}.sym"})

        # Stub and label every pin
        for pin, net in zip(pins, instance["pins"]):
            step = -STUB if pin["side"] == "left" else STUB
            start = (x + pin["x"], y + pin["y"])
            stop = (start[0] + step, start[1])
            wires.append({"x1": start[0], "y1": start[1], "x2": stop[0], "y2": stop[1], "net": net})
            labels.append(label(*stop, net, pin["side"]))
    return placed, wires, labels


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render_views(sizing, source):
    check_cells(sizing)
    templates = environment()
    schematic = templates.get_template("cell.sch.j2")
    symbol = templates.get_template("cell.sym.j2")

    # Derive directions and symbol pins
    known = {}
    directions = {cell: port_directions(sizing, cell, known) for cell in sizing["cells"]}
    symbols = {cell: symbol_pins(body["ports"], directions[cell]) for cell, body in sizing["cells"].items()}

    # Render both views of every cell
    views = {}
    for cell, body in sizing["cells"].items():
        devices, device_wires, device_labels = place_devices(body.get("devices", []))
        instances, instance_wires, instance_labels = place_instances(body, symbols)
        views[f"{cell}.sch"] = schematic.render(
            cell=cell, source=source, ports=cell_ports(sizing, cell, directions[cell]),
            devices=devices, instances=instances, wires=device_wires + instance_wires,
            labels=device_labels + instance_labels)
        pins, box = symbols[cell]
        views[f"{cell}.sym"] = symbol.render(cell=cell, source=source, pins=pins, box=box)
    return views


def write_schematics(sizing_path, out_dir=None):
    sizing_path = Path(sizing_path)
    sizing = load_sizing(sizing_path)

    # Render everything before the first write
    out_dir = sizing_path.parent / "xschem" if out_dir is None else Path(out_dir)
    views = render_views(sizing, sizing_path.name)

    # Write every view
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in views.items():
        path = out_dir / name
        path.write_text(text)
        written.append(path)
    return written


def netlist_command(top_schematic, out_dir, netlist_name):
    # Append the view folder to the symbol path. xschem 3.4.7 resolves a bare symbol name
    # through the library path and then the working folder, not the schematic's own folder.
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    top_schematic = Path(top_schematic).resolve()
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    setup = f"set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :{top_schematic.parent}"
    return ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", setup,
            "-o", str(out_dir), "-N", netlist_name, str(top_schematic)]
