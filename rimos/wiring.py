# Wiring capacitance of the loop nodes by what it couples to
import argparse
import sys
from collections import defaultdict

from rimos.caps import LOOP_NODES, CapsError, loop_caps, loop_node, read_subckts, spice_value

COLUMNS = ("VSS", "VDD", "loop", "bias", "rest")
BIAS = ("vbp", "vbc", "vcn")
TOLERANCE_FF = 1e-3


def column(net):
    base = net.split("__")[0]
    if base.upper() in ("VSS", "VDD"):
        return base.upper()
    if loop_node(net):
        return "loop"
    if base.lower() in BIAS or base.lower().startswith("xbias_"):
        return "bias"
    return "rest"


# Per loop node: the sum in F of each column, the rest by partner net, and the
# caps-bench figure. loop_caps runs first and raises CapsError on every fault it
# knows (file, cell, hierarchy, absent node, no capacitor, garbled line or value).
def split(path, cell):
    figure = loop_caps(path, cell)
    sums = {node: dict.fromkeys(COLUMNS, 0.0) for node in LOOP_NODES}
    partners = {node: defaultdict(float) for node in LOOP_NODES}
    for words in read_subckts(path)[cell]:
        if words[0][0].upper() != "C":
            continue
        ends = words[1:3]
        if loop_node(ends[0]) == loop_node(ends[1]):
            continue
        value = spice_value(words[3])
        for net, other in (ends, ends[::-1]):
            node = loop_node(net)
            if node is not None:
                kind = column(other)
                sums[node][kind] += value
                if kind == "rest":
                    partners[node][other.split("__")[0]] += value
    return sums, partners, figure


def largest(partners, count):
    return sorted(partners.items(), key=lambda item: (-item[1], item[0]))[:count]


def grid(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    rules = ["+" + "+".join(char * (width + 2) for width in widths) + "+" for char in "-="]
    lines = [rules[0]]
    for number, row in enumerate(rows):
        lines.append("| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |")
        lines.append(rules[number == 0])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rimos.wiring", description="Split the loop nodes' wiring capacitance by what it couples to.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="ring3_sky130")
    parser.add_argument("--top", type=int, default=3, help="partners listed per node within the rest")
    parser.add_argument("--markdown", action="store_true", help="print the table as a grid (RST, Pandoc Markdown)")
    args = parser.parse_args(argv)
    try:
        sums, partners, figure = split(args.netlist, args.cell)
    except CapsError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    rows = [("node", *COLUMNS, "total", "caps")]
    for node in LOOP_NODES:
        values = [*sums[node].values(), sum(sums[node].values()), figure[node]]
        rows.append((node, *(f"{value * 1e15:.4f}" for value in values)))
    print(f"wiring capacitance of the loop nodes of {args.cell}, fF")
    print(grid(rows) if args.markdown else "\n".join(row[0].ljust(4) + "".join(cell.rjust(10) for cell in row[1:]) for row in rows))
    print("\nlargest partners within the rest, fF")
    for node in LOOP_NODES:
        listed = ", ".join(f"{net} {value * 1e15:.4f}" for net, value in largest(partners[node], args.top))
        print(f"{'- ' if args.markdown else ''}{node}: {listed or 'none'}")
    for node in LOOP_NODES:
        total = sum(sums[node].values())
        if abs(total - figure[node]) * 1e15 > TOLERANCE_FF:
            print(f"wiring: {node} split total {total * 1e15:.4f} fF differs from the caps figure {figure[node] * 1e15:.4f} fF", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
