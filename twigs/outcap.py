# ----------------------------------------------------------------------------
# outcap.py: output capacitance added by the extracted layout
# ----------------------------------------------------------------------------

import ast
import math
import operator
import re
from dataclasses import dataclass
from pathlib import Path

from .cells import logical_lines
from .decks import OPTIONS, fmt, template
from .measure import MeasureError, parse_steps, require

# forced output swing
# The device that is on carries channel current whenever the source holds the
# output away from that device's rail. The current is the same in both views and
# drops out of their difference, and a ramp of tens of ps keeps the capacitive
# charge from being buried in it. The settling time covers the return of charge
# that the output couples onto internal nodes, which on buf_1 takes tens of ps.
# At forty steps a ramp, halving the step moves inv_1's added capacitance by less
# than the 0.5 % that the tests allow.
RAMP = 20e-12                 # s, each edge of the output
LEAD = 20e-12                 # s, output at ground before the rising edge
SETTLE = 100e-12              # s, flat output after each edge
STEP_SHARE = 1 / 40           # largest time step, as a share of the ramp
EDGES = ("rise", "fall")


class OutcapError(Exception):
    pass


# ----------------------------------------------------------------------------
# Subcircuit text
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple                    # drain, gate, source, bulk
    model: str
    values: dict                    # instance parameters, text as written


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    instances: tuple
    capacitors: tuple               # (name, node, node, farads)


def read_netlist(text, source="<text>"):
    """The one subcircuit of a cell netlist: ports, transistors and capacitors."""
    statements = [re.sub(r"\s*=\s*", "=", line) for line in logical_lines(text)]
    heads = [index for index, line in enumerate(statements)
             if line.split()[0].lower() == ".subckt"]
    if len(heads) != 1:
        raise OutcapError(f"{source}: {len(heads)} subcircuits, expected exactly one")
    words = statements[heads[0]].split()
    if len(words) < 3:
        raise OutcapError(f"{source}: subcircuit line '{statements[heads[0]]}' has no ports")
    name = words[1]
    ports = tuple(word for word in words[2:] if "=" not in word)
    instances, capacitors = [], []
    for line in statements[heads[0] + 1:]:
        words = line.split()
        kind = words[0][0].lower()
        if words[0].lower() == ".ends":
            return Netlist(name, ports, tuple(instances), tuple(capacitors))
        if kind == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) != 5:
                raise OutcapError(f"{source}: instance {words[0]} is not a four-terminal device")
            instances.append(Instance(words[0], tuple(nodes[:4]), nodes[4], values))
        elif kind == "c":
            if len(words) != 4:
                raise OutcapError(f"{source}: capacitor line '{line}' is not 'C node node value'")
            try:
                farads = spice_value(words[3])
            except ValueError:
                raise OutcapError(f"{source}: capacitor {words[0]} has no value "
                                  f"('{words[3]}')") from None
            capacitors.append((words[0], words[1], words[2], farads))
        else:
            raise OutcapError(f"{source}: line '{line}' is neither a transistor nor a capacitor")
    raise OutcapError(f"{source}: subcircuit {name} is not closed by .ends")


SCALE_FACTORS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
                 "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(text):
    """A SPICE number with its scale factor; letters after the factor are a unit."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    number, letters = float(match.group(1)), match.group(2).lower()
    for factor in ("meg", "mil"):
        if letters.startswith(factor):
            return number * SCALE_FACTORS[factor]
    return number * SCALE_FACTORS.get(letters[:1], 1.0)


# ----------------------------------------------------------------------------
# Output charge deck
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ChargeDeck:
    kit_name: str
    view: str                       # drawn or layout
    label: str                      # held input state, e.g. !A or A&!B
    levels: tuple                   # (pin, level) of every input
    ramp: float                     # s
    text: str
    path: Path


def state_label(levels):
    return "&".join(("" if level else "!") + pin for pin, level in levels)


def render_cout(kit, corner, kit_name, output, netlist, levels, subset, folder, view,
                ramp=RAMP, step=None):
    """Deck that forces the output of one instance through a full swing.

    levels gives every input pin other than the output its held level, 0 or 1.
    """
    cell = read_netlist(netlist, f"{view} netlist of {kit_name}")
    if cell.name != kit_name:
        raise OutcapError(f"{view} netlist holds {cell.name}, not {kit_name}")
    if not (isinstance(ramp, float | int) and math.isfinite(ramp) and ramp > 0):
        raise OutcapError(f"ramp {ramp!r} s is not a positive time")
    tmax = ramp * STEP_SHARE if step is None else step
    if not (isinstance(tmax, float | int) and math.isfinite(tmax) and tmax > 0):
        raise OutcapError(f"time step {tmax!r} s is not a positive time")

    # port wiring
    levels = tuple(dict(levels).items())
    supplies = kit.supplies
    nodes = {supplies["power"]: "vpwr", supplies["nwell"]: "vpwr",
             supplies["ground"]: "vgnd", supplies["pwell"]: "vgnd", output: "out"}
    for index, (pin, level) in enumerate(levels, start=1):
        if level not in (0, 1):
            raise OutcapError(f"{kit_name}: level {level!r} of pin {pin} is not 0 or 1")
        if pin not in cell.ports or pin in nodes:
            raise OutcapError(f"{kit_name}: {pin} is not an input of the cell")
        nodes[pin] = f"hold{index}"
    if output not in cell.ports:
        raise OutcapError(f"{kit_name}: output {output} is not a port of the cell")
    missing = [port for port in cell.ports if port not in nodes]
    if missing:
        raise OutcapError(f"{kit_name}: inputs {', '.join(missing)} have no held level")

    t_rise = LEAD
    t_fall = t_rise + ramp + SETTLE
    tstop = t_fall + ramp + SETTLE
    label = state_label(levels)
    text = template("cout.sp").render(
        kit_name=kit_name, view=view, label=label, ramp=ramp, corner=corner,
        subset=str(subset), netlist=netlist.strip(), options=OPTIONS, held=levels,
        ports=" ".join(nodes[port] for port in cell.ports),
        t_rise=t_rise, t_fall=t_fall, tstop=fmt(tstop), tstep=fmt(tmax), tmax=fmt(tmax))
    state = "_".join(f"{pin}{level}" for pin, level in levels)
    name = f"cout_{view}_{state}_r{ramp * 1e12:.4g}ps.sp"
    return ChargeDeck(kit_name, view, label, levels, ramp, text,
                      Path(folder) / kit_name / name)


# ----------------------------------------------------------------------------
# Measured charge
# ----------------------------------------------------------------------------

def output_charge(runs):
    """Charge that the source puts into the output on each edge, in C, by held state.

    runs holds (deck, ngspice output) pairs, one for each held state of one view.
    The rising figure is the charge the source delivers and the falling figure the
    charge it takes back. Either can be negative, because the device that is on
    feeds the output on its own while the source holds it away from that rail.
    """
    charges = {}
    for deck, output in runs:
        steps = parse_steps(output, deck.path)
        if len(steps) != 1:
            raise MeasureError(f"{deck.path}: {len(steps)} steps, expected 1")
        step = require(steps[0], ("charge1", "charge2"), deck.path)
        if deck.label in charges:
            raise MeasureError(f"{deck.path}: state {deck.label} measured twice")
        charges[deck.label] = {"rise": -step["charge1"], "fall": step["charge2"]}
    if not charges:
        raise MeasureError("no output charge runs")
    return charges


def added_capacitance(drawn, layout, vdd):
    """(layout charge - drawn charge) / VDD in fF, keyed by held state then edge."""
    if not (isinstance(vdd, float | int) and math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"VDD {vdd!r} V is not a positive voltage")
    if sorted(drawn) != sorted(layout):
        raise MeasureError(f"drawn states {sorted(drawn)} and layout states "
                           f"{sorted(layout)} differ")
    added = {}
    for label in drawn:
        missing = [f"{view} {edge}" for view, charges in (("drawn", drawn), ("layout", layout))
                   for edge in EDGES if edge not in charges[label]]
        if missing:
            raise MeasureError(f"state {label}: no charge for {', '.join(missing)}")
        added[label] = {edge: (layout[label][edge] - drawn[label][edge]) / vdd * 1e15
                        for edge in EDGES}
        for edge, value in added[label].items():
            if not value > 0:
                raise MeasureError(f"state {label} {edge}: the layout adds {value:.4g} fF; "
                                   "its capacitors and junctions can only add charge")
    return added


# ----------------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------------

# ngspice counts a device this close to a bin edge as inside the bin
BIN_TOLERANCE = 1e-9          # m

_TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[a-zA-Z]*)"
                    r"|(?P<name>[a-zA-Z_]\w*)|(?P<op>\*\*|[-+*/^(),{}']))")
_ASSIGNMENT = re.compile(r"(?<![\w<>!=])([a-zA-Z_]\w*)\s*=(?!=)")
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.Pow: operator.pow}
_FUNCTIONS = {"exp": math.exp, "sqrt": math.sqrt, "log": math.log, "ln": math.log,
              "abs": abs, "min": min, "max": max, "pow": math.pow}

# Monte Carlo functions stand at their nominal value, the first argument; at the
# corners their switches are 0 and they are multiplied by zero anyway.
_NOMINAL = ("gauss", "agauss", "unif", "aunif")


def _assignments(text):
    """name = value pairs of a .param, .option or .model body, values as written."""
    depth, quoted, starts = 0, False, []
    for index, char in enumerate(text):
        if char == "'":
            quoted = not quoted
        elif char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        elif depth == 0 and not quoted and (index == 0 or text[index - 1].isspace()):
            match = _ASSIGNMENT.match(text, index)
            if match:
                starts.append(match)
    pairs = {}
    for number, match in enumerate(starts):
        end = starts[number + 1].start() if number + 1 < len(starts) else len(text)
        pairs[match.group(1).lower()] = text[match.end():end].strip()
    return pairs


@dataclass
class Card:
    name: str
    kind: str                       # nmos or pmos
    body: str
    source: Path
    _values: dict = None

    @property
    def values(self):
        if self._values is None:
            self._values = _assignments(self.body)
        return self._values


@dataclass
class DeviceModel:
    name: str                       # kit device, e.g. sky130_fd_pr__nfet_01v8
    defaults: dict                  # parameters of the subcircuit with their defaults
    transistors: list               # (model name without the bin, parameters) of each M line

    @property
    def base(self):
        return self.transistors[0][0]

    @property
    def passed(self):
        return self.transistors[0][1]


class Models:
    """Global parameters, scale, device subcircuits and model cards of the model text."""

    def __init__(self):
        self.params = {}
        self.scale = "1"
        self.devices = {}
        self.cards = {}
        self.sources = []
        self._cache = {}

    def evaluate(self, text, where, chain=()):
        """Value of a parameter expression with the global parameters."""
        python, position = [], 0
        text = text.strip()
        while position < len(text):
            match = _TOKEN.match(text, position)
            if not match or match.end() == position:
                raise OutcapError(f"{where}: cannot read expression '{text}'")
            position = match.end()
            if match.group("number"):
                python.append(repr(spice_value(match.group("number"))))
            elif match.group("name"):
                name = match.group("name").lower()
                if text[position:].lstrip().startswith("("):
                    if name not in _FUNCTIONS and name not in _NOMINAL:
                        raise OutcapError(f"{where}: unknown function {name} in '{text}'")
                    python.append(name)
                else:
                    python.append(repr(self.param(name, where, chain)))
            else:
                op = match.group("op")
                if op != "'":
                    python.append({"{": "(", "}": ")", "^": "**"}.get(op, op))
        try:
            tree = ast.parse(" ".join(python), mode="eval")
            return float(_compute(tree.body))
        except (SyntaxError, ArithmeticError, TypeError, ValueError) as error:
            raise OutcapError(f"{where}: cannot evaluate '{text}': {error}") from None

    def param(self, name, where, chain=()):
        if name in self._cache:
            return self._cache[name]
        if name in chain:
            raise OutcapError(f"{where}: parameter {name} is defined through itself")
        if name not in self.params:
            raise OutcapError(f"{where}: parameter {name} is not defined in the model files")
        value = self.evaluate(self.params[name], f"{where}: parameter {name}", chain + (name,))
        self._cache[name] = value
        return value

    def scale_factor(self):
        return self.evaluate(self.scale, "option scale")

    def device(self, name):
        device = self.devices.get(name.lower())
        if device is None or len(device.transistors) != 1:
            raise OutcapError(f"device {name} has no subcircuit with exactly one transistor "
                              f"line in {', '.join(str(path) for path in self.sources)}")
        return device

    def value(self, card, key):
        """A parameter of a model card, or None where the card does not give it."""
        if key not in card.values:
            return None
        return self.evaluate(card.values[key], f"{card.source}: model {card.name} {key}")


def _compute(node):
    if isinstance(node, ast.Constant) and isinstance(node.value, int | float):
        return node.value
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub | ast.UAdd):
        value = _compute(node.operand)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
        return _OPERATORS[type(node.op)](_compute(node.left), _compute(node.right))
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
        arguments = [_compute(argument) for argument in node.args]
        if node.func.id in _NOMINAL:
            return arguments[0]
        return _FUNCTIONS[node.func.id](*arguments)
    raise ValueError(f"unexpected term {ast.dump(node)}")


def read_models(source):
    """Models of a model subset: its text, a path to it, or a list of model files."""
    if isinstance(source, Models):
        return source
    if isinstance(source, (list, tuple)):
        text, folder = "".join(f'.include "{path}"\n' for path in source), Path.cwd()
    elif isinstance(source, Path):
        try:
            text = source.read_text()
        except OSError as error:
            raise OutcapError(f"{source}: cannot read model subset: {error}") from error
        folder = source.parent
    else:
        text, folder = source, Path.cwd()
    models = Models()
    if isinstance(source, Path):
        models.sources.append(source)
    _walk(text, folder, models, ())
    return models


def _walk(text, folder, models, chain):
    subckt = None
    for statement in logical_lines(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword in (".include", ".inc"):
            path = Path(statement.split(None, 1)[1].strip().strip("\"'"))
            path = path if path.is_absolute() else folder / path
            if path in chain:
                raise OutcapError(f"{path}: includes itself")
            try:
                included = path.read_text()
            except OSError as error:
                raise OutcapError(f"{path}: cannot read model file: {error}") from error
            models.sources.append(path)
            _walk(included, path.parent, models, chain + (path,))
        elif keyword == ".lib":
            raise OutcapError(f"'{statement}': library sections are not followed; "
                              "pass the model subset")
        elif keyword in (".if", ".elseif", ".else", ".endif"):
            raise OutcapError(f"'{statement}': conditional model text is not followed")
        elif keyword == ".subckt":
            subckt = DeviceModel(words[1].lower(), _assignments(statement), [])
            models.devices[subckt.name] = subckt
        elif keyword == ".ends":
            subckt = None
        elif keyword == ".param" and subckt is not None:
            subckt.defaults.update(_assignments(statement[len(words[0]):]))
        elif keyword == ".param":
            for name, value in _assignments(statement[len(words[0]):]).items():
                if models.params.get(name, value) != value:
                    raise OutcapError(f"'{statement[:60]}': parameter {name} is defined "
                                      f"twice, as {models.params[name]} and {value}")
                models.params[name] = value
        elif keyword in (".option", ".options"):
            options = _assignments(statement[len(words[0]):])
            if "scale" in options:
                models.scale = options["scale"]
        elif keyword == ".model":
            match = re.match(r"\.model\s+(\S+)\s+([a-zA-Z]\w*)\s*(.*)$", statement,
                             re.IGNORECASE | re.DOTALL)
            if not match:
                raise OutcapError(f"'{statement[:60]}': model line without a type")
            name, kind, body = match.group(1).lower(), match.group(2).lower(), match.group(3)
            if body.startswith("(") and body.endswith(")"):
                body = body[1:-1]
            models.cards.setdefault(re.sub(r"\.\d+$", "", name), []).append(
                Card(name, kind, body, chain[-1] if chain else Path("<subset>")))
        elif keyword[0] == "m" and subckt is not None:
            if len(words) < 6:
                raise OutcapError(f"'{statement[:60]}': transistor line without a model")
            subckt.transistors.append((words[5].lower(), _assignments(" ".join(words[6:]))))


# ----------------------------------------------------------------------------
# Model bins and junctions
# ----------------------------------------------------------------------------

def _inside(value, low, high):
    return low - BIN_TOLERANCE <= value <= high + BIN_TOLERANCE


def pick_bin(models, device_name, length, width):
    """The model card that ngspice takes for a device of this length and width (m).

    ngspice counts both edges of a bin in and, where two bins hold the device,
    takes the one defined last.
    """
    device = models.device(device_name)
    cards = models.cards.get(device.base)
    if not cards:
        raise OutcapError(f"device {device_name}: no model cards named {device.base}")
    exact = [card for card in cards if card.name == device.base]
    if exact:
        return exact[-1]
    for card in reversed(cards):
        limits = [models.value(card, key) for key in ("lmin", "lmax", "wmin", "wmax")]
        if None in limits:
            continue
        lmin, lmax, wmin, wmax = limits
        if _inside(length, lmin, lmax) and _inside(width, wmin, wmax):
            return card
    raise OutcapError(f"device {device_name}: no bin of {device.base} holds "
                      f"l={length * 1e6:.4g} um w={width * 1e6:.4g} um")


def _first(models, card, keys, what):
    for key in keys:
        value = models.value(card, key)
        if value is not None:
            return value
    raise OutcapError(f"{card.source}: model {card.name} gives no {what} ({', '.join(keys)})")


def _optional(models, card, key, default):
    value = models.value(card, key)
    return default if value is None else value


@dataclass(frozen=True)
class Component:
    capacitance: float              # F at zero bias
    grading: float
    potential: float                # V


def junction_components(models, card, side, temperature):
    """Bottom, sidewall and gate-edge terms of one side (s or d) of a BSIM4 card.

    The terms are per m2, per m and per m at zero bias, with their grading and
    built-in potential at the temperature (C). Drain terms that the card leaves out
    take the source terms, and source gate-edge terms the source sidewall terms, as
    BSIM4 does. The sky130 cards have tnom at 30 C, so BSIM4's linear tcj and tpb
    rules are applied (at 25 C they move inv_1's estimate by 0.1 %).
    """
    level = models.value(card, "level")
    if level not in (14, 54):
        raise OutcapError(f"{card.source}: model {card.name} is level {level}, not BSIM4")
    if side not in ("s", "d"):
        raise OutcapError(f"junction side {side!r} is neither s nor d")
    tnom = models.value(card, "tnom")
    if tnom is None:
        raise OutcapError(f"{card.source}: model {card.name} gives no tnom")
    change = temperature - tnom

    def chain(stem, fallback=None):
        keys = [f"{stem}d", f"{stem}s"] if side == "d" else [f"{stem}s"]
        return keys + ([fallback] if fallback else [])

    def term(area_key, grading_key, potential_key, gate_edge, tc_key, tp_key):
        fallbacks = ("cjsws", "mjsws", "pbsws") if gate_edge else (None, None, None)
        capacitance = _first(models, card, chain(area_key, fallbacks[0]), area_key)
        grading = _first(models, card, chain(grading_key, fallbacks[1]), grading_key)
        potential = _first(models, card, chain(potential_key, fallbacks[2]), potential_key)
        factor = 1 + _optional(models, card, tc_key, 0.0) * change
        potential -= _optional(models, card, tp_key, 0.0) * change
        if not (factor > 0 and potential > 0):
            raise OutcapError(f"{card.source}: model {card.name}: {area_key} at "
                              f"{temperature} C falls outside the junction model")
        if not 0 <= grading < 1:
            raise OutcapError(f"{card.source}: model {card.name}: grading {grading} of "
                              f"{area_key} is outside 0 to 1")
        return Component(capacitance * factor, grading, potential)

    return {
        "bottom": term("cj", "mj", "pb", False, "tcj", "tpb"),
        "sidewall": term("cjsw", "mjsw", "pbsw", False, "tcjsw", "tpbsw"),
        "gate_edge": term("cjswg", "mjswg", "pbswg", True, "tcjswg", "tpbswg")}


def swing_charge(component, size, vdd):
    """Charge of one junction term as its reverse bias goes from 0 to VDD, in C.

    BSIM4 drops a term whose zero-bias capacitance is not positive.
    """
    c0 = component.capacitance * size
    if c0 <= 0:
        return 0.0
    m, pb = component.grading, component.potential
    return c0 * pb / (1 - m) * ((1 + vdd / pb) ** (1 - m) - 1)


def effective_width(models, card, length, width, offset):
    """BSIM4 width less twice the offset dwj (junctions) or dwc (overlaps), in m.

    length and width are the drawn sizes in m. Offsets that the card leaves out
    take BSIM4's fallbacks (dwj from dwc, dwc from wint), and the size terms their
    zero defaults.
    """
    def get(key, default):
        return _optional(models, card, key, default)
    dwc = get("dwc", get("wint", 0.0))
    start = {"dwc": dwc, "dwj": get("dwj", dwc)}[offset]
    length_new, width_new = length + get("xl", 0.0), width + get("xw", 0.0)
    t_length, t_width = length_new ** get("wln", 1.0), width_new ** get("wwn", 1.0)
    total = start + get("wlc", 0.0) / t_length + get("wwc", 0.0) / t_width \
        + get("wwlc", 0.0) / (t_length * t_width)
    return width_new - 2 * total


def effective_length(models, card, length, width):
    """BSIM4 length for the gate charge (leffCV), in m."""
    def get(key, default):
        return _optional(models, card, key, default)
    length_new, width_new = length + get("xl", 0.0), width + get("xw", 0.0)
    t_length, t_width = length_new ** get("lln", 1.0), width_new ** get("lwn", 1.0)
    total = get("dlc", get("lint", 0.0)) + get("llc", 0.0) / t_length \
        + get("lwc", 0.0) / t_width + get("lwlc", 0.0) / (t_length * t_width)
    return length_new - 2 * total


def side_charge(models, card, side, area, perimeter, weff, vdd, temperature):
    """Charge of one junction over the swing, by term, in C; area in m2, perimeter in m.

    With permod 1 the perimeter includes the gate edge, which BSIM4 takes out of
    it and charges at the gate-edge rate instead.
    """
    components = junction_components(models, card, side, temperature)
    permod = _optional(models, card, "permod", 1.0)
    sidewall = perimeter - weff if permod == 1 else perimeter
    return {"bottom": swing_charge(components["bottom"], area, vdd),
            "sidewall": swing_charge(components["sidewall"], sidewall, vdd),
            "gate_edge": swing_charge(components["gate_edge"], weff, vdd)}


def _kind(models, device):
    cards = models.cards.get(device.base)
    if not cards:
        raise OutcapError(f"device {device.name}: no model cards named {device.base}")
    kinds = {card.kind for card in cards}
    if len(kinds) != 1 or not kinds <= {"nmos", "pmos"}:
        raise OutcapError(f"device {device.name}: model cards of types {sorted(kinds)}")
    return kinds.pop()


@dataclass(frozen=True)
class OutputDevice:
    instance: Instance
    kind: str                       # nmos or pmos, of the device in the cell
    device: DeviceModel             # model used, the other polarity's when swapped
    card: Card
    sides: tuple                    # drain, source or both, on the output
    length: float                   # m
    width: float                    # m
    given: dict                     # geometry on the instance, scaled units
    defaults: dict                  # geometry of the kit subcircuit's defaults


GEOMETRY = ("w", "l", "ad", "as", "pd", "ps", "nf")


def output_devices(netlist, models, output, swap=False):
    """Every transistor with its drain or source on the output, with its model bin."""
    scale = models.scale_factor()
    kinds = {}
    for instance in netlist.instances:
        device = models.device(instance.model)
        kinds.setdefault(_kind(models, device), set()).add(device.name)
    partner = {}
    if swap:
        if sorted(kinds) != ["nmos", "pmos"] or any(len(names) != 1
                                                    for names in kinds.values()):
            raise OutcapError(f"{netlist.name}: swapping needs one nmos and one pmos "
                              f"device model, not {kinds}")
        (nmos,), (pmos,) = kinds["nmos"], kinds["pmos"]
        partner = {nmos: pmos, pmos: nmos}

    found = []
    for instance in netlist.instances:
        drain, _gate, source, _bulk = instance.nodes
        sides = tuple(name for name, node in (("drain", drain), ("source", source))
                      if node == output)
        if not sides:
            continue
        own = models.device(instance.model)
        device = models.device(partner.get(own.name, own.name))
        for key in GEOMETRY:
            if device.passed.get(key, "").replace(" ", "").lower() != f"{{{key}}}":
                raise OutcapError(f"device {device.name}: its transistor line does not "
                                  f"pass {key} through unchanged")
        where = f"{netlist.name}: {instance.name}"
        defaults = {key: models.evaluate(device.defaults[key], f"device {device.name} {key}")
                    for key in GEOMETRY if key in device.defaults}
        given = dict(defaults)
        for key, text in instance.values.items():
            try:
                given[key] = spice_value(text)
            except ValueError:
                raise OutcapError(f"{where}: {key}={text} is not a number") from None
        if any(given.get(key, 1) != 1 for key in ("nf", "m", "mult")):
            raise OutcapError(f"{where}: nf, m or mult other than 1 is not handled")
        missing = [key for key in GEOMETRY if key not in given]
        if missing:
            raise OutcapError(f"{where}: no value for {', '.join(missing)}")
        length, width = given["l"] * scale, given["w"] * scale
        card = pick_bin(models, device.name, length, width)
        found.append(OutputDevice(instance, _kind(models, own), device, card, sides,
                                  length, width, given, defaults))
    if not found:
        raise OutcapError(f"{netlist.name}: no transistor has its drain or source on {output}")
    return found


def zero_ramp(first, second):
    """Charge at zero ramp from two (ramp, charge) runs of an edge.

    On the edge that ends at the rail of the device that is on, that device
    carries current only during the ramp, so its share of the charge grows in
    proportion to the ramp and the line through two runs meets the axis at the
    capacitive charge.
    """
    (ramp_1, charge_1), (ramp_2, charge_2) = first, second
    if not (ramp_1 > 0 and ramp_2 > 0 and ramp_1 != ramp_2):
        raise MeasureError(f"ramps {ramp_1!r} and {ramp_2!r} s give no line")
    return (ramp_2 * charge_1 - ramp_1 * charge_2) / (ramp_2 - ramp_1)


# ----------------------------------------------------------------------------
# Hand estimates
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Junction:
    device: str                     # instance in the layout netlist
    model: str                      # kit device whose model was used
    card: str                       # model bin
    kind: str                       # nmos or pmos, of the device in the cell
    side: str                       # drain or source
    layout: dict                    # C by term, with the extracted area and perimeter
    drawn: dict                     # C by term, with the kit subcircuit's defaults

    @property
    def added(self):
        return sum(self.layout.values()) - sum(self.drawn.values())


@dataclass(frozen=True)
class HandEstimate:
    wiring: float                   # fF, extracted capacitors on the output
    nmos: float                     # fF, junctions that the layout adds
    pmos: float                     # fF
    junctions: tuple
    capacitors: tuple               # names of the counted capacitors

    @property
    def total(self):
        return self.wiring + self.nmos + self.pmos


def hand_estimate(layout_netlist_text, models, vdd, temperature, output, swap=False):
    """Output capacitance that the layout adds to the drawn cell, in fF per edge.

    The junction charge over the swing is reversible and the capacitors are linear,
    so the figure holds for the rising and the falling edge. The drawn cell is taken
    as the same devices without ad, as, pd or ps, which then take the defaults of the
    kit's device subcircuit. BSIM4 charges the gate edge of every drain and source
    whatever ad and pd say, so that term is the same in both views and drops out.
    What the layout adds is the bottom term over ad and the sidewall term over pd
    less the gate edge (permod 1). models is a Models record, the model subset text,
    a path to it or a list of model files, and temperature is in C. With swap, every
    device takes the model of the other polarity.
    """
    models = read_models(models)
    netlist = read_netlist(layout_netlist_text, "layout netlist")
    if output not in netlist.ports:
        raise OutcapError(f"{netlist.name}: output {output} is not a port")
    scale = models.scale_factor()

    # wiring
    # Every other net is held by a source except internal nodes, which are counted
    # as held too. An internal node that an on device ties to a rail stays near it,
    # so its capacitor takes close to the full swing. One that floats follows the
    # output and takes less, so counting it as held overestimates (nand2_1 has
    # 9.4 aF of these, inv_1 none).
    counted = [(name, value) for name, first, second, value in netlist.capacitors
               if (first == output) != (second == output)]

    # junctions
    junctions = []
    added = {"nmos": 0.0, "pmos": 0.0}
    for found in output_devices(netlist, models, output, swap):
        weff = effective_width(models, found.card, found.length, found.width, "dwj")
        for side in found.sides:
            area, perimeter = f"a{side[0]}", f"p{side[0]}"
            charges = {view: side_charge(models, found.card, side[0],
                                         geometry[area] * scale ** 2,
                                         geometry[perimeter] * scale, weff, vdd, temperature)
                       for view, geometry in (("layout", found.given),
                                              ("drawn", found.defaults))}
            junction = Junction(found.instance.name, found.device.name, found.card.name,
                                found.kind, side, charges["layout"], charges["drawn"])
            junctions.append(junction)
            added[found.kind] += junction.added / vdd * 1e15
    return HandEstimate(sum(value for _name, value in counted) * 1e15, added["nmos"],
                        added["pmos"], tuple(junctions), tuple(name for name, _ in counted))


# vacuum permittivity
EPSILON_0 = 8.85418e-12       # F/m


@dataclass(frozen=True)
class DrawnEstimate:
    overlap: float                  # fF, gate overlap and fringe of the output devices
    junction: float                 # fF, their junctions at the subcircuit defaults
    channel: float                  # fF, half the gate oxide of the devices that are on
    quiet: str                      # edge that ends at the rail of those devices

    @property
    def lower(self):
        return self.overlap + self.junction

    @property
    def upper(self):
        return self.overlap + self.junction + self.channel


def drawn_estimate(drawn_netlist_text, models, vdd, temperature, output, levels):
    """Bounds of the drawn cell's capacitive output charge per VDD, in fF.

    The lower bound is the overlap and fringe capacitance of every device on the
    output and the gate-edge junction that BSIM4 puts on every drain and source.
    The channel of a device that is on gives part of its charge to the drain as the
    drain moves, never more than half its gate oxide capacitance times the swing,
    which sets the upper bound. levels gives the held level of every input.
    """
    models = read_models(models)
    netlist = read_netlist(drawn_netlist_text, "drawn netlist")
    if output not in netlist.ports:
        raise OutcapError(f"{netlist.name}: output {output} is not a port")
    scale = models.scale_factor()
    levels = dict(levels)
    overlap = junction = channel = 0.0
    on_kinds = set()
    for found in output_devices(netlist, models, output):
        card = found.card
        where = f"{card.source}: model {card.name}"
        if any(_optional(models, card, key, 0.0) != 0 for key in ("lcf", "wcf", "pcf")):
            raise OutcapError(f"{where}: binned cf is not handled")
        weff_cv = effective_width(models, card, found.length, found.width, "dwc")
        weff_cj = effective_width(models, card, found.length, found.width, "dwj")
        fringe = _first(models, card, ["cf"], "fringe capacitance")
        for side in found.sides:
            key = "cgdo" if side == "drain" else "cgso"
            overlap += (_first(models, card, [key], "overlap capacitance") + fringe) * weff_cv
            charges = side_charge(models, card, side[0],
                                  found.given[f"a{side[0]}"] * scale ** 2,
                                  found.given[f"p{side[0]}"] * scale, weff_cj, vdd, temperature)
            junction += sum(charges.values()) / vdd

        # device that is on
        gate = found.instance.nodes[1]
        if gate not in levels:
            raise OutcapError(f"{netlist.name}: gate {gate} of {found.instance.name} has no "
                              "held level")
        if levels[gate] == (1 if found.kind == "nmos" else 0):
            oxide = _first(models, card, ["epsrox"], "oxide permittivity") * EPSILON_0 \
                / _first(models, card, ["toxe"], "oxide thickness")
            length = effective_length(models, card, found.length, found.width)
            channel += 0.5 * oxide * weff_cv * length
            on_kinds.add(found.kind)
    if len(on_kinds) != 1:
        raise OutcapError(f"{netlist.name}: devices of kinds {sorted(on_kinds)} are on at "
                          "the output, so no edge ends without channel current")
    quiet = "fall" if on_kinds == {"nmos"} else "rise"
    return DrawnEstimate(overlap * 1e15, junction * 1e15, channel * 1e15, quiet)
