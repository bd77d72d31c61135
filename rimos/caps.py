# Extracted wiring capacitance of the three loop nodes
#
# Reads the extracted netlist of the block and sums, for each loop node, every
# capacitor with one terminal on it: capacitance to VSS, to the supplies and to
# every other net, coupling to the other loop nodes included. Device gate and
# junction capacitance is not in these capacitors; LVS holds the devices on
# each node equal. Prints each node's sum and the spread (largest - smallest)
# / smallest in percent, for the cap_balance row.
import argparse
import os
import re
import sys
from pathlib import Path

LOOP_NODES = ("n1", "n2", "n3")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "a": 1e-18}
# A number, a scale suffix and an optional F; any other trailing letter is refused
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?f?$", re.IGNORECASE)


class CapsError(RuntimeError):
    pass


def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise CapsError(f"value {text!r} is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# Lines of the netlist, continuation lines joined, comments dropped
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CapsError("continuation line before any other line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(path):
    path = Path(path)
    if not path.is_file():
        raise CapsError(f"{path}: no such file")
    subckts = {}
    name = None
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise CapsError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1]
            subckts[name] = []
        elif head == ".ends":
            if name is None:
                raise CapsError(".ends without .subckt")
            name = None
        elif name is not None:
            subckts[name].append(words)
    if name is not None:
        raise CapsError(f"subcircuit {name} is not closed")
    return subckts


# Which loop node a net belongs to; resistor pieces of an rc extraction are NET__k
def loop_node(net):
    for node in LOOP_NODES:
        if net == node or net.startswith(node + "__"):
            return node
    return None


def loop_caps(path, cell):
    subckts = read_subckts(path)
    if cell not in subckts:
        raise CapsError(f"{path}: no subcircuit {cell}")
    sums = dict.fromkeys(LOOP_NODES, 0.0)
    seen = set()
    for words in subckts[cell]:
        kind = words[0][0].upper()
        if kind == "X" and words[-1] in subckts:
            raise CapsError(f"{words[0]} instantiates subcircuit {words[-1]}; a flat netlist is needed")
        if kind != "C":
            seen.update(loop_node(net) for net in words[1:-1] if "=" not in net)
            continue
        if len(words) < 4:
            raise CapsError(f"capacitor line {' '.join(words)!r} has too few fields")
        a, b = loop_node(words[1]), loop_node(words[2])
        value = spice_value(words[3])
        if value < 0:
            raise CapsError(f"{words[0]} has a negative value {words[3]}")
        seen.update((a, b))
        if a == b:
            continue
        for node in (a, b):
            if node is not None:
                sums[node] += value
    for node in LOOP_NODES:
        if node not in seen:
            raise CapsError(f"{path}: loop node {node} is not in subcircuit {cell}")
        if sums[node] <= 0:
            raise CapsError(f"loop node {node} has no capacitor")
    return sums


def largest_ff(sums):
    return max(sums.values()) * 1e15


def spread_pct(sums):
    values = list(sums.values())
    return (max(values) - min(values)) / min(values) * 100


# Command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rimos.caps", description="Sum the extracted capacitance of the loop nodes.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="extracted netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="ring3_sky130")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("caps: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        sums = loop_caps(args.netlist, args.cell)
    except CapsError as error:
        print(f"caps: {error}", file=sys.stderr)
        return 1
    for number, node in enumerate(LOOP_NODES, start=1):
        print(f"loop_cap_ff_{number} = {sums[node] * 1e15:.6g}")
    print(f"loop_cap_ff_max = {largest_ff(sums):.6g}")
    print(f"loop_cap_spread_pct = {spread_pct(sums):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
