# ----------------------------------------------------------------------------
# liberty.py: Liberty header, cell and table reading
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

CHUNK = 1 << 16
CELL_OPEN = re.compile(r"cell\s*\(")
GROUP_OPEN = re.compile(r"(\w+)\s*\([^(){};]*\)\s*\{")
BRACE = re.compile(r'/\*.*?\*/|"[^"]*"|[{}]', re.S)
HIDDEN = re.compile(r'/\*.*?\*/|"[^"\n]*"', re.S)
UNIT = re.compile(r"\s*([-+0-9.eE]+)\s*([a-zA-Z]*)\s*$")

PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
UNIT_ATTRIBUTES = {                 # attribute: base unit
    "time_unit":            "s",
    "capacitive_load_unit": "f",
    "leakage_power_unit":   "w",
    "voltage_unit":         "v",
}
PERCENT_ATTRIBUTES = (
    "input_threshold_pct_rise",      "input_threshold_pct_fall",
    "output_threshold_pct_rise",     "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class Template:
    variable_1: str
    variable_2: str
    index_1: object                 # numpy array or None
    index_2: object


@dataclass(frozen=True)
class Header:
    path: Path
    name: str
    time_unit: float                # s
    capacitance_unit: float         # F
    leakage_power_unit: float       # W
    voltage_unit: float             # V
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_voltage: object             # V, or None
    nom_temperature: object         # degrees C, or None
    templates: dict = field(repr=False)
    header_text: str = field(repr=False)

    def _same(self, label, *names):
        values = {getattr(self, name) for name in names}
        if len(values) != 1:
            listed = ", ".join(f"{name} {getattr(self, name)}" for name in names)
            raise LibertyError(f"{self.path}: {label} thresholds differ ({listed})")
        return values.pop() / 100.0

    @property
    def delay_threshold(self):
        """Delay threshold as a fraction of the swing, one for every edge."""
        return self._same("delay", "input_threshold_pct_rise", "input_threshold_pct_fall",
                          "output_threshold_pct_rise", "output_threshold_pct_fall")

    @property
    def slew_lower(self):
        return self._same("lower slew",
                          "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall")

    @property
    def slew_upper(self):
        return self._same("upper slew",
                          "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


@dataclass(frozen=True, eq=False)
class Table:
    index_1: np.ndarray             # input transition, time unit
    index_2: np.ndarray             # load, capacitance unit
    values: np.ndarray              # len(index_1) x len(index_2)
    file: Path
    line: int

    def __post_init__(self):
        where = f"{self.file}:{self.line}"
        for label, axis in (("index_1", self.index_1), ("index_2", self.index_2)):
            if axis.ndim != 1 or axis.size == 0 or np.any(np.diff(axis) <= 0):
                raise LibertyError(f"{where}: {label} is not strictly increasing: {axis.tolist()}")
        expected = (self.index_1.size, self.index_2.size)
        if self.values.shape != expected:
            raise LibertyError(f"{where}: values are {self.values.shape[0]} x "
                               f"{self.values.shape[1] if self.values.ndim == 2 else '?'}, "
                               f"indices need {expected[0]} x {expected[1]}")

    def _interval(self, axis, value, label):
        """Lower point and weight of value on axis, as OpenSTA's findAxisIndex picks them."""
        if not axis[0] <= value <= axis[-1]:
            raise LibertyError(f"{self.file}:{self.line}: {label} {value} outside the table "
                               f"index [{axis[0]}, {axis[-1]}]")
        if axis.size == 1:
            return 0, 0.0
        lower = min(int(np.searchsorted(axis, value, side="right")) - 1, axis.size - 2)
        return lower, (value - axis[lower]) / (axis[lower + 1] - axis[lower])

    def at_load(self, row, load):
        """Value at transition index row and load, linear between load points."""
        if not 0 <= row < self.index_1.size:
            raise LibertyError(f"{self.file}:{self.line}: transition row {row} outside "
                               f"0..{self.index_1.size - 1}")
        column, weight = self._interval(self.index_2, load, "load")
        upper = min(column + 1, self.index_2.size - 1)
        return (1 - weight) * self.values[row, column] + weight * self.values[row, upper]

    def bilinear(self, transition, load):
        """Value at transition and load, read bilinearly as OpenSTA's Table2 reads it."""
        row, weight_1 = self._interval(self.index_1, transition, "transition")
        column, weight_2 = self._interval(self.index_2, load, "load")
        row_up = min(row + 1, self.index_1.size - 1)
        column_up = min(column + 1, self.index_2.size - 1)
        y = self.values
        return ((1 - weight_1) * (1 - weight_2) * y[row, column]
                + weight_1 * (1 - weight_2) * y[row_up, column]
                + weight_1 * weight_2 * y[row_up, column_up]
                + (1 - weight_1) * weight_2 * y[row, column_up])


@dataclass(frozen=True)
class LibPin:
    name: str
    direction: str
    capacitance: object             # None when absent
    rise_capacitance: object
    fall_capacitance: object
    function: str
    max_capacitance: object
    max_transition: object


@dataclass(frozen=True)
class Timing:
    pin: str                        # output pin
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str                       # "" when absent
    tables: dict                    # cell_rise, cell_fall, rise_transition, fall_transition
    line: int


@dataclass(frozen=True)
class LibCell:
    name: str
    area: float
    pins: dict
    leakage: list                   # (when, value)
    timings: list
    file: Path
    line: int


# ----------------------------------------------------------------------------
# Text helpers
# ----------------------------------------------------------------------------

def _read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise LibertyError(f"{path}: cannot read Liberty file: {error.strerror}") from error


def _cell_open(text, name=None, start=0):
    """Match of the next `cell (` group opening, of any cell or of the named one."""
    pattern = CELL_OPEN if name is None else re.compile(
        r'cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{')
    while True:
        match = pattern.search(text, start)
        if match is None or match.start() == 0 or not (
                text[match.start() - 1].isalnum() or text[match.start() - 1] == "_"):
            return match
        start = match.end()


def _group_end(text, start):
    """Offset just past the brace that closes the group opening at start."""
    depth = 0
    for match in BRACE.finditer(text, start):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    return None


def _group_lines(text, first_line):
    """Group names and lines in document order, skipping comments and strings."""
    hidden = HIDDEN.sub(lambda match: re.sub(r"[^\n]", " ", match.group()), text)
    lines, line, position = [], first_line, 0
    for match in GROUP_OPEN.finditer(hidden):
        line += hidden.count("\n", position, match.start())
        position = match.start()
        lines.append((match.group(1), line))
    return lines


def _walk(group):
    yield group
    for child in group.groups:
        yield from _walk(child)


def _parse(text, path, first_line, wrap=False):
    """Parse text with liberty-parser; map each group to its line in the file."""
    source = f"library (x) {{\n{text}\n}}\n" if wrap else text + "\n}\n"
    try:
        library = parse_liberty(source)
    except Exception as error:
        offset = getattr(error, "line_num", 0) - (1 if wrap else 0)
        cause = getattr(error, "e", error)
        raise LibertyError(f"{path}:{first_line + max(offset, 0)}: cannot parse: {cause!r}") \
            from error
    top = library.groups[0] if wrap else library
    groups = list(_walk(top))
    found = _group_lines(text, first_line)

    # a scan that disagrees with the parser leaves every group on the first line
    if [name for name, _ in found] == [group.group_name for group in groups]:
        lines = {id(group): line for group, (_, line) in zip(groups, found)}
    else:
        lines = {id(group): first_line for group in groups}
    return top, lines


def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _number(value, where, label):
    try:
        number = float(_text(value))
    except (TypeError, ValueError):
        number = math.nan
    if not math.isfinite(number):
        raise LibertyError(f"{where}: {label} is not a number: '{_text(value)}'")
    return number


def _numbers(strings, where, label):
    text = ",".join(_text(item) for item in strings).replace("\\\n", " ")
    return [_number(item.strip(), where, label) for item in text.split(",")]


def _unit(value, base, where, label):
    match = UNIT.match(_text(value))
    prefix = match.group(2).lower() if match else ""
    if match is None or not prefix.endswith(base) or prefix[:-1] not in PREFIXES:
        raise LibertyError(f"{where}: {label} has no readable unit: '{_text(value)}'")
    return _number(match.group(1), where, label) * PREFIXES[prefix[:-1]]


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def _header_text(path):
    """Text before the first cell group, read in chunks so the cells stay on disk."""
    text = ""
    try:
        with open(path, errors="replace") as handle:
            while True:
                chunk = handle.read(CHUNK)
                start = max(0, len(text) - 64)
                text += chunk
                match = _cell_open(text, start=start)
                if match:
                    return text[:text.rfind("\n", 0, match.start()) + 1]
                if not chunk:
                    break
    except OSError as error:
        raise LibertyError(f"{path}: cannot read Liberty file: {error.strerror}") from error

    # library without cells
    end = text.rfind("}")
    if end < 0:
        raise LibertyError(f"{path}: no library group")
    return text[:end]


def _templates(library, lines, path):
    templates = {}
    for group in library.get_groups("lu_table_template"):
        where = f"{path}:{lines[id(group)]}"
        axes = [np.array(_numbers(group[key], where, key)) if key in group else None
                for key in ("index_1", "index_2")]
        templates[_text(group.args[0])] = Template(
            _text(group.get("variable_1", "")), _text(group.get("variable_2", "")), *axes)
    return templates


def read_header(path):
    """Units, thresholds and templates of a Liberty library, from its header only."""
    path = Path(path)
    header_text = _header_text(path)
    library, lines = _parse(header_text, path, 1)

    def attribute(key, required=True):
        values = library.get_attributes(key)
        if not values and required:
            raise LibertyError(f"{path}: library header has no {key}")
        return values[-1] if values else None

    # units
    units = {}
    for key, base in UNIT_ATTRIBUTES.items():
        value = attribute(key)
        if key == "capacitive_load_unit":
            if not isinstance(value, list) or len(value) != 2:
                raise LibertyError(f"{path}: {key} is not (scale, unit): {value}")
            units[key] = _unit(f"{_text(value[0])}{_text(value[1])}", base, path, key)
        else:
            units[key] = _unit(value, base, path, key)

    # thresholds
    percents = {}
    for key in PERCENT_ATTRIBUTES:
        percents[key] = _number(attribute(key), path, key)
        if not 0 <= percents[key] <= 100:
            raise LibertyError(f"{path}: {key} {percents[key]} is not a percentage")

    optional = {}
    for key in ("nom_voltage", "nom_temperature"):
        value = attribute(key, required=False)
        optional[key] = None if value is None else _number(value, path, key)
    return Header(
        path=path, name=_text(library.args[0]) if library.args else "",
        time_unit=units["time_unit"], capacitance_unit=units["capacitive_load_unit"],
        leakage_power_unit=units["leakage_power_unit"], voltage_unit=units["voltage_unit"],
        **percents,
        slew_derate_from_library=_number(attribute("slew_derate_from_library"), path,
                                         "slew_derate_from_library"),
        **optional,
        templates=_templates(library, lines, path), header_text=header_text)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def _find_cells(text, names, path):
    """Text and first line of each named cell group found in text."""
    found = {}
    for name in names:
        match = _cell_open(text, name)
        if match is None:
            continue
        end = _group_end(text, match.end() - 1)
        line = text.count("\n", 0, match.start()) + 1
        if end is None:
            raise LibertyError(f"{path}:{line}: cell {name} has no closing brace")
        found[name] = (text[match.start():end], line)
    return found


LIBRARY_OPEN = re.compile(r"library\s*\([^(){};]*\)\s*\{")
COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*", re.S)
STRING = re.compile(r'"[^"]*"')
CURLY = re.compile(r"[{}]")


def _blank(match):
    return "\n" * match.group().count("\n")


def require_whole(text, path):
    """Fails unless the text is one library group, closed, with nothing after it.

    A file cut short would otherwise give the cells before the cut and drop the rest as
    missing, so a truncated Liberty is refused as a whole. Comments and strings are
    blanked first, keeping their line breaks, so that a brace inside them is no brace.
    """
    plain = STRING.sub(_blank, COMMENT.sub(_blank, text))
    start = len(plain) - len(plain.lstrip())
    if not LIBRARY_OPEN.match(plain, start):
        line = plain.count("\n", 0, start) + 1
        raise LibertyError(f"{path}:{line}: expected a library group here")
    depth, end = 0, None
    for match in CURLY.finditer(plain, start):
        depth += 1 if match.group() == "{" else -1
        if depth == 0:
            end = match.end()
            break
    if end is None:
        raise LibertyError(f"{path}: the library group has no closing brace; the file is "
                           "cut short or garbled")
    rest = len(plain) - len(plain[end:].lstrip())
    if rest != len(plain):
        line = plain.count("\n", 0, rest) + 1
        raise LibertyError(f"{path}:{line}: text after the library group's closing brace")


def split_cells(path, names):
    """Text of each named cell group; a name not in the file is left out."""
    found = _find_cells(_read_text(path), names, path)
    return {name: text for name, (text, _) in found.items()}


def _table(group, line, templates, path):
    where = f"{path}:{line}"
    template = templates.get(_text(group.args[0])) if group.args else None
    if template is not None and (template.variable_1, template.variable_2) != TABLE_VARIABLES:
        raise LibertyError(f"{where}: template {_text(group.args[0])} has variables "
                           f"{template.variable_1}, {template.variable_2}; expected "
                           f"{', '.join(TABLE_VARIABLES)}")

    # indices, from the table or its template
    axes = []
    for key in ("index_1", "index_2"):
        if key in group:
            axes.append(np.array(_numbers(group[key], where, key)))
        elif template is not None and getattr(template, key) is not None:
            axes.append(getattr(template, key))
        else:
            raise LibertyError(f"{where}: {group.group_name} has no {key} and no template "
                               f"that gives one")

    if "values" not in group:
        raise LibertyError(f"{where}: {group.group_name} has no values")
    rows = [_numbers([row], where, "values") for row in group["values"]]
    if len({len(row) for row in rows}) > 1:
        raise LibertyError(f"{where}: values rows differ in length: "
                           f"{[len(row) for row in rows]}, index_2 has {axes[1].size}")
    return Table(axes[0], axes[1], np.array(rows, ndmin=2), path, line)


def _cell(group, lines, templates, path):
    def number(owner, key):
        return None if key not in owner else _number(owner[key], f"{path}:{lines[id(owner)]}",
                                                     key)

    def text(owner, key):
        return _text(owner[key]) if key in owner else ""

    pins, timings = {}, []
    for pin in group.get_groups("pin"):
        name = _text(pin.args[0])
        pins[name] = LibPin(
            name, text(pin, "direction"), number(pin, "capacitance"),
            number(pin, "rise_capacitance"), number(pin, "fall_capacitance"),
            text(pin, "function"), number(pin, "max_capacitance"),
            number(pin, "max_transition"))
        for timing in pin.get_groups("timing"):
            tables = {table.group_name: _table(table, lines[id(table)], templates, path)
                      for table in timing.groups if table.group_name in TABLE_NAMES}
            timings.append(Timing(
                name, text(timing, "related_pin"), text(timing, "timing_sense"),
                text(timing, "timing_type"), text(timing, "when"), tables,
                lines[id(timing)]))

    leakage = [(text(power, "when"), number(power, "value"))
               for power in group.get_groups("leakage_power")]
    return LibCell(_text(group.args[0]), number(group, "area"), pins, leakage, timings,
                   path, lines[id(group)])


def read_cells(path, names):
    """Parsed records of each named cell; a name not in the file is left out."""
    path = Path(path)
    templates = read_header(path).templates
    whole = _read_text(path)
    require_whole(whole, path)
    cells = {}
    for name, (text, line) in _find_cells(whole, names, path).items():
        group, lines = _parse(text, path, line, wrap=True)
        cells[name] = _cell(group, lines, templates, path)
    return cells


def state_key(when):
    """A Liberty when of literals joined by &, as a set that ignores order and spaces."""
    return frozenset(literal.strip() for literal in when.split("&") if literal.strip())
