# Loop-wire lengths from the layout log
import math
import re
from pathlib import Path

LOOP_NODES = ("n1", "n2", "n3")
SPREAD_LIMIT_NM = 500
PREFIX = "ring3: loop wire "
LINE = re.compile(r"^ring3: loop wire (\S+) (\S+) um$")


class LayoutLogError(ValueError):
    pass


def loop_wire_lengths(text):
    lengths = {}
    for line in text.splitlines():
        if not line.startswith(PREFIX):
            continue
        match = LINE.match(line.rstrip())
        if not match:
            raise LayoutLogError(f"loop wire line not readable: {line!r}")
        node, value = match.groups()
        if node not in LOOP_NODES:
            raise LayoutLogError(f"loop wire of unknown node {node!r}")
        if node in lengths:
            raise LayoutLogError(f"loop wire {node} given twice")
        try:
            length = float(value)
        except ValueError:
            raise LayoutLogError(f"loop wire {node}: {value!r} is not a number") from None
        if not math.isfinite(length) or length <= 0:
            raise LayoutLogError(f"loop wire {node}: {value} um is not a length")
        lengths[node] = length
    missing = [node for node in LOOP_NODES if node not in lengths]
    if missing:
        raise LayoutLogError("no loop wire line for " + ", ".join(missing))
    return lengths


# The log gives 5 nm steps in um to three decimals, so the spread is taken in whole nm
# to keep 0.500 um from reading as just over the limit
def spread_nm(lengths):
    values = [round(length * 1000) for length in lengths.values()]
    return max(values) - min(values)


def check_loop_wires(text):
    lengths = loop_wire_lengths(text)
    spread = spread_nm(lengths)
    if spread > SPREAD_LIMIT_NM:
        listed = ", ".join(f"{node} {lengths[node]:.3f} um" for node in LOOP_NODES)
        raise LayoutLogError(f"loop wires differ by {spread / 1000:.3f} um ({listed}), more than "
                             f"{SPREAD_LIMIT_NM / 1000:.3f} um")
    return lengths


def read_loop_wires(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutLogError(f"{path}: no such file")
    return check_loop_wires(path.read_text(errors="replace"))
