# ----------------------------------------------------------------------------
# cells.py: cell records and drawn netlists
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_DIR = ROOT / "cells" / "sky130"


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    """One input pin to the output, with its sense and side states."""
    pin: str
    sense: str                      # negative_unate, positive_unate
    sides: tuple                    # non-controlling side states, each a tuple of (pin, level)
    when: str = ""                  # Liberty when, for split arcs only

    @property
    def name(self):
        return self.pin if not self.when else f"{self.pin}_{self.when}"


@dataclass(frozen=True)
class Cell:
    name: str                       # TWIGS name, e.g. inv_1
    kit_name: str                   # kit name, e.g. sky130_fd_sc_hd__inv_1
    inputs: tuple
    output: str
    function: str                   # Liberty function of the output
    arcs: tuple
    ports: tuple = field(default=())

    @property
    def netlist_path(self):
        return CELL_DIR / f"{self.kit_name}.sp"

    def logic(self, levels):
        """Output level for a dict of input levels."""
        return _evaluate(self.function, levels)


def _evaluate(function, levels):
    expr = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    expr = expr.replace("^", " != ")
    return bool(eval(expr, {"__builtins__": {}}, {k: bool(v) for k, v in levels.items()}))


# ----------------------------------------------------------------------------
# Cell records
# ----------------------------------------------------------------------------

def _records(kit_names):
    inv = Cell(
        name="inv_1", kit_name=kit_names["inv_1"], inputs=("A",), output="Y",
        function="(!A)",
        arcs=(Arc("A", "negative_unate", ((),)),),
    )
    nand2 = Cell(
        name="nand2_1", kit_name=kit_names["nand2_1"], inputs=("A", "B"), output="Y",
        function="(!A) | (!B)",
        arcs=(Arc("A", "negative_unate", ((("B", 1),),)),
              Arc("B", "negative_unate", ((("A", 1),),))),
    )
    return {cell.name: cell for cell in (inv, nand2)}


BUILT = ("inv_1", "nand2_1")
PLANNED = ("nor3_1", "a21oi_1", "xor2_1", "mux2i_1")


def cell_records(kit):
    """Records of the built cells, keyed by TWIGS name."""
    return _records(kit.cells)


def get_cell(kit, name):
    records = cell_records(kit)
    if name not in records:
        known = ", ".join(sorted(records))
        raise CellError(f"unknown cell '{name}'; known cells: {known}")
    return records[name]


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

import re
from collections import Counter

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$",
                    re.IGNORECASE)


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float                        # scaled units, microns under scale=1.0u
    l: float


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: list


def spice_number(text):
    """Value of a SPICE number such as 0.65, 650000u or 1e+06u."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    value, suffix = match.groups()
    return float(value) * SUFFIXES.get((suffix or "").lower(), 1.0)


def _statements(text):
    """Logical lines: comments dropped, continuation lines joined."""
    statements = []
    for line in text.splitlines():
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if statements:
                statements[-1] += " " + line[1:].strip()
            continue
        statements.append(line)
    return statements


def _device(words, source, name):
    nodes = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    if len(nodes) != 6:
        raise CellError(f"{source}: cell {name}: instance {words[0]} is not a four-terminal "
                        f"device; hierarchical cells cannot be compared")
    if "w" not in params or "l" not in params:
        raise CellError(f"{source}: cell {name}: device {words[0]} has no w or l")
    try:
        w, l = spice_number(params["w"]), spice_number(params["l"])
    except ValueError as error:
        raise CellError(f"{source}: cell {name}: device {words[0]}: {error}") from error
    return Device(name=nodes[0], drain=nodes[1], gate=nodes[2], source=nodes[3],
                  bulk=nodes[4], model=nodes[5], w=w, l=l)


def read_subckt(text, name, source="<text>"):
    """One subcircuit from SPICE text; source names the file in errors."""
    # Assignments such as "w = 0.65" are closed up so that each is one word.
    statements = [re.sub(r"\s*=\s*", "=", line) for line in _statements(text)]

    for index, line in enumerate(statements):
        words = line.split()
        if words[0].lower() != ".subckt" or len(words) < 2 or words[1].lower() != name.lower():
            continue
        found = words[1]
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)

        devices = []
        for body in statements[index + 1:]:
            words = body.split()
            keyword = words[0].lower()
            if keyword == ".ends":
                return Subckt(name=found, ports=tuple(ports), devices=devices)
            if keyword.startswith("."):
                raise CellError(f"{source}: cell {name}: unexpected '{words[0]}' inside "
                                f"the subcircuit")
            if keyword[0] in "xm":
                devices.append(_device(words, source, name))
            else:
                raise CellError(f"{source}: cell {name}: instance {words[0]} is not a "
                                f"transistor")
        raise CellError(f"{source}: cell {name}: subcircuit is not closed by .ends")

    raise CellError(f"{source}: no subcircuit for cell {name}")


def _read_file(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CellError(f"{path}: cannot read netlist of cell {name}: {error}") from error
    return read_subckt(text, name, source=path)


def kit_subckt(kit, kit_name):
    return _read_file(kit.spice, kit_name)


def drawn_subckt(cell, path=None):
    return _read_file(path or cell.netlist_path, cell.kit_name)


def _size_counts(subckt):
    return Counter((device.model, round(device.w, 6), round(device.l, 6))
                   for device in subckt.devices)


def compare_devices(drawn, reference):
    """Differences in ports and in devices counted by model and size."""
    differences = []
    if tuple(drawn.ports) != tuple(reference.ports):
        differences.append(f"ports differ: drawn {' '.join(drawn.ports)}, "
                           f"reference {' '.join(reference.ports)}")

    drawn_counts, reference_counts = _size_counts(drawn), _size_counts(reference)
    for key in sorted(set(drawn_counts) | set(reference_counts)):
        if drawn_counts[key] != reference_counts[key]:
            model, w, l = key
            differences.append(f"{model} w={w:g} l={l:g}: {drawn_counts[key]} drawn, "
                               f"{reference_counts[key]} in the reference")

    if len(drawn.devices) != len(reference.devices):
        differences.append(f"device count differs: {len(drawn.devices)} drawn, "
                           f"{len(reference.devices)} in the reference")
    return differences


def check_netlist(kit, cell, path=None):
    """Raise CellError if the drawn cell does not match the kit's cell."""
    path = path or cell.netlist_path
    differences = compare_devices(drawn_subckt(cell, path), kit_subckt(kit, cell.kit_name))
    if differences:
        lines = "\n".join(f"  {line}" for line in differences)
        raise CellError(f"{path}: drawn {cell.kit_name} differs from the kit's cell "
                        f"in {kit.spice}:\n{lines}")
