# Subcircuits of a SPICE netlist
import re
from dataclasses import dataclass, field
from pathlib import Path

from .caps import CapsError, logical_lines


class NetlistError(RuntimeError):
    pass


@dataclass
class Element:
    name: str
    nets: list
    model: str
    params: dict
    line: str


@dataclass
class Subcircuit:
    ports: list
    elements: dict = field(default_factory=dict)


def card_words(line):
    # Blank out quoted and braced values, which may hold spaces
    return re.sub(r"'[^']*'|\{[^}]*\}", "x", line).split()


def read_subcircuits(path):
    """Ports and X elements of every subcircuit, elements keyed by their lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")

    # Join continuation lines
    try:
        lines = logical_lines(path.read_text(errors="replace"))
    except CapsError as error:
        raise NetlistError(f"{path}: {error}") from None

    # Collect subcircuits and their X elements, parameters apart from the nets
    cells, current = {}, None
    for line in lines:
        words = card_words(line)
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        head = words[0].lower()
        if head == ".subckt" and split > 1:
            current = Subcircuit(words[2:split])
            cells[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            if split < 3:
                raise NetlistError(f"{path}: cannot read element line '{line[:60]}'")
            params = dict(word.split("=", 1) for word in words[split:] if "=" in word)
            current.elements[head] = Element(words[0], words[1:split - 1], words[split - 1],
                                             {key.lower(): value for key, value in params.items()}, line)
    return cells
