# Loop-node wiring estimate before layout
import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

TABLE = Path("layout") / "pair_wiring.csv"
COLUMNS = ("part", "value", "unit", "source")
NETS = ("out", "in", "r")
GEOMETRY = ("wire_length", "wire_width", "wire_bends", "wire_vias")
REFERENCE = "block_loop_max"
UNITS = {"out": "fF", "in": "fF", "r": "fF", "wire_length": "um", "wire_width": "um",
         "wire_bends": "", "wire_vias": "", REFERENCE: "fF"}

# Metal4 entries of the extract section, nominal variant
LAYER_TYPE = "allm4"
LAYER_PLANE = "metal4"
COEFFICIENTS = ("defaultareacap", "defaultperimeter")
DEFAULT_VARIANT = "()"


class WireError(ValueError):
    pass


@dataclass
class Part:
    name: str
    ff: float
    how: str
    source: str


def tech_file():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise WireError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise WireError(f"{where}: {text} is not a finite value of zero or more")
    return value


# Read the committed table by part
def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("#"):
        raise WireError(f"{path}:1: the first line must be a comment with the command that made the table")
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(field.strip() for field in rows[0]) != COLUMNS:
        raise WireError(f"{path}:2: the header must be {','.join(COLUMNS)}")
    table = {}
    for line, row in enumerate(rows[1:], start=3):
        if not row:
            continue
        if len(row) != len(COLUMNS):
            raise WireError(f"{path}:{line}: {len(row)} fields, a row has {len(COLUMNS)} ({', '.join(COLUMNS)})")
        part, value, unit, source = (field.strip() for field in row)
        if part not in UNITS:
            raise WireError(f"{path}:{line}: unknown part {part!r}")
        if part in table:
            raise WireError(f"{path}:{line}: part {part} is given twice")
        if unit != UNITS[part]:
            raise WireError(f"{path}:{line}: {part} must be in {UNITS[part]!r}, not {unit!r}")
        table[part] = (number(value, f"{path}:{line}: {part}"), unit, source)
    for part in NETS + GEOMETRY:
        if part not in table:
            raise WireError(f"{path}: no row for {part}")
    if table["wire_length"][0] <= 0 or table["wire_width"][0] <= 0:
        raise WireError(f"{path}: wire_length and wire_width must be above zero")
    return table


def active(variants):
    names = [name.strip() for name in variants.split(",")]
    return DEFAULT_VARIANT in names or "*" in names


# Read metal4's area and fringe capacitance to substrate, in aF/um2 and aF/um, from the
# first extract style of a Magic tech file, which Magic takes by default
def metal4_coefficients(path):
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: no such file")
    inside = False
    style = None
    applies = True
    found = {}
    settings = {}
    for line, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words[0] == "end":
            break

        # Stop at the second style, and skip lines of other variants
        if words[0] == "style":
            if style is not None:
                break
            style = words[1] if len(words) > 1 else "?"
            applies = True
            continue
        if words[0] == "variants":
            applies = len(words) > 1 and active(words[1])
            continue
        if not applies:
            continue

        if words[0] in ("units", "cscale") and len(words) == 2:
            settings[words[0]] = (words[1], line)
        elif words[0] in COEFFICIENTS and len(words) == 4 and words[2] == LAYER_PLANE \
                and LAYER_TYPE in words[1].split(",") and words[0] not in found:
            found[words[0]] = number(words[3], f"{path}:{line}: {words[0]} {LAYER_TYPE} {LAYER_PLANE}")
    if not inside:
        raise WireError(f"{path}: no extract section")
    if style is None:
        raise WireError(f"{path}: the extract section has no style")

    # Refuse coefficients that are not in aF per um2 and per um
    if settings.get("units", (None,))[0] != "microns":
        raise WireError(f"{path}: extract style {style} has no 'units microns', so its capacitances are not per um")
    value, line = settings.get("cscale", ("1", 0))
    if number(value, f"{path}:{line}: cscale") != 1:
        raise WireError(f"{path}:{line}: extract style {style} has cscale {value}, the estimate reads cscale 1 only")
    for keyword in COEFFICIENTS:
        if keyword not in found:
            raise WireError(f"{path}: extract style {style} has no {keyword} for {LAYER_TYPE} on {LAYER_PLANE}")
    return {"area": found["defaultareacap"], "perimeter": found["defaultperimeter"], "style": style}


# A Manhattan wire of centre length L and width w with square ends covers L w + w^2 and
# has a perimeter of 2 L + 4 w whatever its bends, as long as its legs do not overlap
def wire_ff(length, width, area_cap, perimeter_cap):
    area = length * width + width * width
    perimeter = 2 * length + 4 * width
    return (area * area_cap + perimeter * perimeter_cap) * 1e-3


def estimate(design, table=None, tech=None):
    table_path = Path(table) if table else Path(design) / TABLE
    tech_path = Path(tech) if tech else tech_file()
    rows = read_table(table_path)
    coefficients = metal4_coefficients(tech_path)

    # Compute the loop wire from its geometry and the tech coefficients
    length, width = rows["wire_length"][0], rows["wire_width"][0]
    wire = wire_ff(length, width, coefficients["area"], coefficients["perimeter"])
    wire_source = (f"metal4 {length:.3f} x {width:.3f} um with {rows['wire_bends'][0]:g} bends and "
                   f"{rows['wire_vias'][0]:g} via3, {coefficients['area']:g} aF/um2 and "
                   f"{coefficients['perimeter']:g} aF/um ({tech_path.name}, extract style {coefficients['style']})")

    # Add the pair's own nets
    loop = [
        Part("pair out", rows["out"][0], "extracted", rows["out"][2]),
        Part("next pair in", rows["in"][0], "extracted", rows["in"][2]),
        Part("loop wire", wire, "computed", wire_source),
    ]
    restoring = [Part("pair r", rows["r"][0], "extracted", rows["r"][2])]
    reference = rows.get(REFERENCE)
    return {"table": table_path, "tech": tech_path, "loop": loop, "r": restoring,
            "reference": (reference[0], reference[2]) if reference else None}


def total(parts):
    return sum(part.ff for part in parts)


def report(result):
    lines = [f"wiring estimate from {result['table']}, fF"]
    for title, parts in (("loop node", result["loop"]), ("restoring node r", result["r"])):
        lines.append(title)
        for part in parts:
            lines.append(f"  {part.name:<14}{part.ff:8.4f}  {part.how}: {part.source}")
        lines.append(f"  {'total':<14}{total(parts):8.4f}")
    if result["reference"]:
        figure, source = result["reference"]
        change = (total(result["loop"]) - figure) / figure * 100
        lines.append(f"block extracted, largest loop node {figure:.4f} fF ({source}), estimate {change:+.1f} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rimos.wire", description="Estimate the wiring capacitance of the loop node and of r before layout.")
    parser.add_argument("design", help="design folder, with layout/pair_wiring.csv")
    parser.add_argument("--table", help="pair wiring table (default DESIGN/layout/pair_wiring.csv)")
    parser.add_argument("--tech", help="Magic tech file (default $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech)")
    args = parser.parse_args(argv)
    try:
        result = estimate(args.design, args.table, args.tech)
    except WireError as error:
        print(f"wire: {error}", file=sys.stderr)
        return 2
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
