# ----------------------------------------------------------------------------
# cells.py: cell records and drawn netlists
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace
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
    stages: int = 1                 # inverting stages from the pin to the output

    @property
    def name(self):
        return self.pin if not self.when else f"{self.pin}_{self.when}"

    @property
    def file_name(self):
        """name with the when spelled for a file name: A_!B is A_nB, S_!A0&A1 is S_nA0_A1."""
        return self.name.replace("!", "n").replace("&", "_")


@dataclass(frozen=True)
class Cell:
    name: str                       # TWIGS name, e.g. inv_1
    kit_name: str                   # kit name, e.g. sky130_fd_sc_hd__inv_1
    inputs: tuple
    output: str
    function: str                   # Liberty function of the output
    arcs: tuple
    ports: tuple = field(default=())
    netlist_file: object = None     # extracted netlist of a layout view

    @property
    def drawn_path(self):
        return CELL_DIR / f"{self.kit_name}.sp"

    @property
    def netlist_path(self):
        if self.netlist_file is not None:
            return Path(self.netlist_file)
        return self.drawn_path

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
    nor3 = Cell(
        name="nor3_1", kit_name=kit_names["nor3_1"], inputs=("A", "B", "C"), output="Y",
        function="(!A&!B&!C)",
        arcs=(Arc("A", "negative_unate", ((("B", 0), ("C", 0)),)),
              Arc("B", "negative_unate", ((("A", 0), ("C", 0)),)),
              Arc("C", "negative_unate", ((("A", 0), ("B", 0)),))),
    )
    # B1 switches the output with A1 and A2 in any state but both high; each of the
    # three is measured, and every edge and point is tabled from the slowest.
    a21oi = Cell(
        name="a21oi_1", kit_name=kit_names["a21oi_1"], inputs=("A1", "A2", "B1"), output="Y",
        function="(!A1&!B1) | (!A2&!B1)",
        arcs=(Arc("A1", "negative_unate", ((("A2", 1), ("B1", 0)),)),
              Arc("A2", "negative_unate", ((("A1", 1), ("B1", 0)),)),
              Arc("B1", "negative_unate", ((("A1", 1), ("A2", 0)),
                                           (("A1", 0), ("A2", 1)),
                                           (("A1", 0), ("A2", 0))))),
    )
    # Each input of xor2_1 is split by the other: it passes the edge through the
    # internal NOR when the other input is low, and inverts it directly when high.
    xor2 = Cell(
        name="xor2_1", kit_name=kit_names["xor2_1"], inputs=("A", "B"), output="X",
        function="(A&!B) | (!A&B)",
        arcs=(Arc("A", "positive_unate", ((("B", 0),),), when="!B", stages=2),
              Arc("A", "negative_unate", ((("B", 1),),), when="B"),
              Arc("B", "positive_unate", ((("A", 0),),), when="!A", stages=2),
              Arc("B", "negative_unate", ((("A", 1),),), when="A")),
    )
    # S is split by the data inputs; a data input is selected by S and tabled from the
    # slower state of the other data input.
    mux2i = Cell(
        name="mux2i_1", kit_name=kit_names["mux2i_1"], inputs=("A0", "A1", "S"), output="Y",
        function="(!A0&!S) | (!A1&S)",
        arcs=(Arc("A0", "negative_unate", ((("S", 0), ("A1", 0)), (("S", 0), ("A1", 1))),
                  when="!S"),
              Arc("A1", "negative_unate", ((("S", 1), ("A0", 0)), (("S", 1), ("A0", 1))),
                  when="S"),
              Arc("S", "negative_unate", ((("A0", 0), ("A1", 1)),), when="!A0&A1"),
              Arc("S", "positive_unate", ((("A0", 1), ("A1", 0)),), when="A0&!A1",
                  stages=2)),
    )
    buf = Cell(
        name="buf_1", kit_name=kit_names["buf_1"], inputs=("A",), output="X",
        function="A",
        arcs=(Arc("A", "positive_unate", ((),), stages=2),),
    )
    return {cell.name: cell for cell in (inv, nand2, nor3, a21oi, xor2, mux2i, buf)}


BUILT = ("inv_1", "nand2_1", "nor3_1", "a21oi_1", "xor2_1", "mux2i_1", "buf_1")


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
from itertools import permutations

MAX_INTERNAL_NETS = 8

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
    capacitors: tuple = ()          # layout netlists only


def spice_number(text):
    """Value of a SPICE number such as 0.65, 650000u or 1e+06u."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    value, suffix = match.groups()
    return float(value) * SUFFIXES.get((suffix or "").lower(), 1.0)


def logical_lines(text):
    """Logical lines: comments dropped, continuation lines joined."""
    return [line for _number, line in _numbered_statements(text)]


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
    """One subcircuit of transistors from SPICE text; source names the file in errors."""
    return _parse_subckt(text, name, source, layout=False)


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


def _internal_nets(subckt):
    """Nets that are not ports, keyed in lower case, in order of first use."""
    ports = {port.lower() for port in subckt.ports}
    nets = {}
    for device in subckt.devices:
        for net in (device.drain, device.gate, device.source, device.bulk):
            if net.lower() not in ports:
                nets.setdefault(net.lower(), net)
    return nets


def _signatures(subckt, mapping):
    """Device signatures with internal nets renamed through mapping."""
    def rename(net):
        key = net.lower()
        if key not in mapping:
            return ("port", key)
        if mapping[key] is None:
            return ("unmatched", key)
        return ("internal", mapping[key])

    return [(device.model, round(device.w, 6), round(device.l, 6), rename(device.gate),
             rename(device.bulk), frozenset((rename(device.drain), rename(device.source))))
            for device in subckt.devices]


def _unmatched(devices, signatures, other):
    remaining = Counter(other)
    left = []
    for device, signature in zip(devices, signatures):
        if remaining[signature]:
            remaining[signature] -= 1
        else:
            left.append(device)
    return left


def _describe(device):
    return (f"{device.name} ({device.model} w={round(device.w, 6):g} l={round(device.l, 6):g} "
            f"gate {device.gate} between {device.drain} and {device.source}, "
            f"bulk {device.bulk})")


def compare_connections(drawn, reference):
    """Differences in connections; ports match by name, internal nets by any renaming."""
    drawn_nets, reference_nets = _internal_nets(drawn), _internal_nets(reference)
    for side, subckt, nets in (("drawn", drawn, drawn_nets),
                               ("reference", reference, reference_nets)):
        if len(nets) > MAX_INTERNAL_NETS:
            raise CellError(f"{side} cell {subckt.name} has {len(nets)} internal nets; at most "
                            f"{MAX_INTERNAL_NETS} can be matched by trying every mapping")

    differences = []
    if len(drawn_nets) != len(reference_nets):
        differences.append(
            f"internal nets differ in number: {len(drawn_nets)} drawn "
            f"({', '.join(drawn_nets.values()) or 'none'}), {len(reference_nets)} in the "
            f"reference ({', '.join(reference_nets.values()) or 'none'})")

    # Mapping search
    # Drawn nets beyond the reference's count map to None, so their devices match nothing.
    reference_signatures = _signatures(reference, {net: net for net in reference_nets})
    reference_counts = Counter(reference_signatures)
    targets = list(reference_nets) + [None] * max(0, len(drawn_nets) - len(reference_nets))
    best = None
    for choice in permutations(targets, len(drawn_nets)):
        mapping = dict(zip(drawn_nets, choice))
        signatures = _signatures(drawn, mapping)
        counts = Counter(signatures)
        left = (sum((counts - reference_counts).values())
                + sum((reference_counts - counts).values()))
        if best is None or left < best[0]:
            best = (left, mapping, signatures)
        if left == 0:
            break

    # Unmatched devices
    left, mapping, signatures = best
    if not left:
        return differences
    if mapping:
        pairs = ", ".join(f"{drawn_nets[net]} to "
                          f"{reference_nets[target] if target else 'nothing'}"
                          for net, target in mapping.items())
        differences.append(f"connections differ under every mapping of internal nets; "
                           f"the closest maps {pairs}")
    else:
        differences.append("connections differ")
    for device in _unmatched(drawn.devices, signatures, reference_signatures):
        differences.append(f"drawn {_describe(device)} has no counterpart")
    for device in _unmatched(reference.devices, reference_signatures, signatures):
        differences.append(f"reference {_describe(device)} has no counterpart")
    return differences


def check_netlist(kit, cell, path=None):
    """Raise CellError if the drawn cell does not match the kit's cell."""
    path = path or cell.netlist_path
    drawn, reference = drawn_subckt(cell, path), kit_subckt(kit, cell.kit_name)
    try:
        differences = compare_devices(drawn, reference) + compare_connections(drawn, reference)
    except CellError as error:
        raise CellError(f"{path}: drawn {cell.kit_name} cannot be compared with the kit's "
                        f"cell in {kit.spice}: {error}") from error
    if differences:
        lines = "\n".join(f"  {line}" for line in differences)
        raise CellError(f"{path}: drawn {cell.kit_name} differs from the kit's cell "
                        f"in {kit.spice}:\n{lines}")


def series_depth(subckt, output, rails):
    """The most transistors in series on a channel path from output to any of rails.

    A path runs from drain to source (either way) through nets that are not ports, so
    it ends at the first rail it meets; a net never appears twice on it.
    """
    ports = {port.lower() for port in subckt.ports}
    rails = {rail.lower() for rail in rails}
    if output.lower() not in ports:
        raise CellError(f"cell {subckt.name}: output {output} is not a port")
    links = {}
    for device in subckt.devices:
        ends = (device.drain.lower(), device.source.lower())
        for here, there in (ends, ends[::-1]):
            links.setdefault(here, []).append(there)

    def deepest(net, seen):
        best = None
        for there in links.get(net, []):
            if there in seen:
                continue
            if there in rails:
                below = 1
            elif there in ports:
                continue
            else:
                further = deepest(there, seen | {there})
                below = None if further is None else further + 1
            if below is not None and (best is None or below > best):
                best = below
        return best

    found = deepest(output.lower(), {output.lower()})
    if found is None:
        raise CellError(f"cell {subckt.name}: no channel path from {output} to "
                        f"{' or '.join(sorted(rails))}")
    return found


# ----------------------------------------------------------------------------
# Layout netlists
# ----------------------------------------------------------------------------

# Magic writes source and drain areas and perimeters besides w and l. Any other
# parameter, such as m or nf, would change the device unseen by the comparison.
LAYOUT_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    value: float                    # F
    line: int


def layout_cell(cell, path):
    """A copy of the cell that simulates the extracted netlist in path."""
    return replace(cell, netlist_file=Path(path))


def _numbered_statements(text):
    """Logical lines as (number of their first line, text)."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if statements:
                first, joined = statements[-1]
                statements[-1] = (first, joined + " " + line[1:].strip())
            continue
        statements.append((number, line))
    return statements


def _layout_device(words, where, name):
    device = _device(words, where, name)
    for word in words:
        if "=" not in word:
            continue
        key, value = word.split("=", 1)
        key = key.lower()
        if key not in LAYOUT_PARAMETERS:
            raise CellError(f"{where}: cell {name}: device {words[0]} has parameter {key}; "
                            f"a layout device may carry only {', '.join(LAYOUT_PARAMETERS)}")
        try:
            number = spice_number(value)
        except ValueError as error:
            raise CellError(f"{where}: cell {name}: device {words[0]}: {error}") from error
        if not (math.isfinite(number) and number >= 0):
            raise CellError(f"{where}: cell {name}: device {words[0]}: {key}={value} is not "
                            f"a finite value of 0 or more")
    return device


def _capacitor(words, where, name, number):
    if len(words) != 4:
        raise CellError(f"{where}: cell {name}: capacitor {words[0]} has {len(words) - 1} "
                        f"fields; a layout capacitor has two nodes and a value")
    try:
        value = spice_number(words[3])
    except ValueError as error:
        raise CellError(f"{where}: cell {name}: capacitor {words[0]}: {error}") from error
    if not (math.isfinite(value) and value >= 0):
        raise CellError(f"{where}: cell {name}: capacitor {words[0]}: {words[3]} is not a "
                        f"finite capacitance of 0 F or more")
    return Capacitor(name=words[0], first=words[1], second=words[2], value=value, line=number)


def _check_capacitors(subckt, source):
    nets = {port.lower() for port in subckt.ports}
    for device in subckt.devices:
        nets.update(net.lower() for net in (device.drain, device.gate, device.source,
                                            device.bulk))
    for capacitor in subckt.capacitors:
        where = f"{source}:{capacitor.line}: cell {subckt.name}: capacitor {capacitor.name}"
        for node in (capacitor.first, capacitor.second):
            if node.lower() not in nets:
                raise CellError(f"{where} joins {node}, which is neither a port nor a net "
                                f"of a device")
        if capacitor.first.lower() == capacitor.second.lower():
            raise CellError(f"{where} joins {capacitor.first} to itself")


def read_layout_subckt(text, name, source="<text>"):
    """One extracted subcircuit of transistors and capacitors; errors name file and line."""
    return _parse_subckt(text, name, source, layout=True)


def _parse_subckt(text, name, source, layout):
    """A drawn subcircuit (transistors only, errors by file) or an extracted one
    (capacitors and source and drain geometry allowed, errors by file and line)."""
    # Assignments such as "w = 0.65" are closed up so that each is one word.
    statements = [(number, re.sub(r"\s*=\s*", "=", line))
                  for number, line in _numbered_statements(text)]

    for index, (_number, line) in enumerate(statements):
        words = line.split()
        if words[0].lower() != ".subckt" or len(words) < 2 or words[1].lower() != name.lower():
            continue
        found = words[1]
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)

        devices, capacitors = [], []
        for number, body in statements[index + 1:]:
            where = f"{source}:{number}" if layout else str(source)
            words = body.split()
            keyword = words[0].lower()
            if keyword == ".ends":
                subckt = Subckt(name=found, ports=tuple(ports), devices=devices,
                                capacitors=tuple(capacitors))
                if layout:
                    _check_capacitors(subckt, source)
                return subckt
            if keyword.startswith("."):
                raise CellError(f"{where}: cell {name}: unexpected '{words[0]}' inside "
                                f"the subcircuit")
            if keyword[0] in "xm":
                devices.append(_layout_device(words, where, name) if layout
                               else _device(words, where, name))
            elif keyword[0] == "c" and layout:
                capacitors.append(_capacitor(words, where, name, number))
            elif layout:
                raise CellError(f"{where}: cell {name}: instance {words[0]} is neither a "
                                f"transistor nor a capacitor")
            else:
                raise CellError(f"{where}: cell {name}: instance {words[0]} is not a "
                                f"transistor")
        raise CellError(f"{source}: cell {name}: subcircuit is not closed by .ends")

    raise CellError(f"{source}: no subcircuit for cell {name}")


def layout_subckt(cell, path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CellError(f"{path}: cannot read layout netlist of cell {cell.kit_name}: "
                        f"{error}") from error
    return read_layout_subckt(text, cell.kit_name, source=path)


def check_layout(kit, cell, layout_path):
    """Raise CellError if the extracted layout does not match the drawn cell.

    The drawn netlist is cells/sky130/CELL.sp even for a layout copy of the cell. In
    the differences, "drawn" is that netlist and "reference" the layout.
    """
    drawn_path = cell.drawn_path
    drawn, layout = drawn_subckt(cell, drawn_path), layout_subckt(cell, layout_path)
    try:
        differences = compare_devices(drawn, layout) + compare_connections(drawn, layout)
    except CellError as error:
        raise CellError(f"{layout_path}: layout of {cell.kit_name} cannot be compared with "
                        f"the drawn cell in {drawn_path}: {error}") from error
    if differences:
        lines = "\n".join(f"  {line}" for line in differences)
        raise CellError(f"{layout_path}: layout of {cell.kit_name} differs from the drawn "
                        f"cell in {drawn_path}, with the layout as the reference:\n{lines}")
