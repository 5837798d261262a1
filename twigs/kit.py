# ----------------------------------------------------------------------------
# kit.py: kit description, corners and model subset
# ----------------------------------------------------------------------------

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_KIT = ROOT / "kits" / "sky130A.toml"


class KitError(Exception):
    pass


def expand(text):
    """Expand $NAME from the environment; an unset name is an error."""
    def lookup(match):
        name = match.group(1)
        if name not in os.environ:
            raise KitError(f"environment variable {name} is not set (needed for '{text}')")
        return os.environ[name]
    return re.sub(r"\$(\w+)", lookup, text)


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    mismatch_section: str
    vdd: float
    temperature: float
    liberty: Path


@dataclass(frozen=True)
class Kit:
    name: str
    path: Path
    model_library: Path
    subset: tuple                   # file-name prefixes of the includes a subset is cut from
    spiceinit: tuple
    osdi: tuple
    mismatch: tuple
    nfet: str
    pfet: str
    supplies: dict
    liberty_dir: Path
    spice: Path
    lef: Path
    transitions: tuple
    s_ref: float
    fit_fanouts: tuple
    table_fanouts: tuple
    held_out_fanouts: tuple
    corners: dict
    cells: dict
    leakage_gmin: dict              # S, by netlist view
    threshold: dict                 # parameter, device path and sign of a threshold shift
    forms: dict                     # compact form of each quantity, single and two-stage

    def corner(self, name):
        if name not in self.corners:
            known = ", ".join(sorted(self.corners))
            raise KitError(f"{self.path}: unknown corner '{name}'; known corners: {known}")
        return self.corners[name]


def load_kit(path=DEFAULT_KIT):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path}: cannot read kit description: {error}") from error
    try:
        models, views, grid = data["models"], data["views"], data["grid"]
        liberty_dir = Path(expand(views["liberty_dir"]))
        corners = {}
        for name, entry in data["corners"].items():
            corners[name] = Corner(
                name=name, section=entry["section"], mismatch_section=entry["mismatch_section"],
                vdd=float(entry["vdd"]), temperature=float(entry["temperature"]),
                liberty=liberty_dir / entry["liberty"])
        kit = Kit(
            name=data["name"], path=path,
            model_library=Path(expand(models["library"])),
            subset=tuple(models["subset"]), spiceinit=tuple(models["spiceinit"]),
            osdi=tuple(Path(expand(p)) for p in models["osdi"]),
            mismatch=tuple(models["mismatch"]),
            nfet=data["devices"]["nfet"], pfet=data["devices"]["pfet"],
            supplies=dict(data["supplies"]),
            liberty_dir=liberty_dir, spice=Path(expand(views["spice"])),
            lef=Path(expand(views["lef"])),
            transitions=tuple(float(s) for s in grid["transitions"]),
            s_ref=float(grid["s_ref"]),
            fit_fanouts=tuple(float(h) for h in grid["fit_fanouts"]),
            table_fanouts=tuple(float(h) for h in grid["table_fanouts"]),
            held_out_fanouts=tuple(float(h) for h in grid["held_out_fanouts"]),
            corners=corners, cells=dict(data["cells"]),
            leakage_gmin=dict(data["leakage"]["gmin"]),
            threshold=dict(data["threshold"]),
            forms=dict(data["forms"]))
    except KeyError as error:
        raise KitError(f"{path}: missing entry {error}") from error
    except (TypeError, ValueError) as error:
        raise KitError(f"{path}: garbled entry: {error}") from error
    threshold = kit.threshold
    if not (isinstance(threshold.get("parameter"), str) and threshold["parameter"].isidentifier()
            and isinstance(threshold.get("device"), str)
            and "{instance}" in threshold["device"] and "{model}" in threshold["device"]
            and isinstance(threshold.get("sign"), dict)
            and sorted(threshold["sign"]) == ["nfet", "pfet"]
            and all(value in (1, -1) for value in threshold["sign"].values())):
        raise KitError(f"{path}: [threshold] needs a parameter name, a device path with "
                       "{instance} and {model}, and a sign of 1 or -1 for nfet and pfet; "
                       f"found {threshold}")
    wanted = ("delay", "transition", "delay_two_stage", "transition_two_stage")
    if sorted(kit.forms) != sorted(wanted) or not all(isinstance(value, str)
                                                      for value in kit.forms.values()):
        raise KitError(f"{path}: [forms] needs a form name for each of {', '.join(wanted)}; "
                       f"found {kit.forms}")
    for view, gmin in kit.leakage_gmin.items():
        if isinstance(gmin, bool) or not isinstance(gmin, (int, float)) or not gmin > 0:
            raise KitError(f"{path}: leakage gmin {gmin!r} S of the {view} view must be "
                           "positive")
    if kit.s_ref != kit.transitions[0]:
        raise KitError(f"{path}: s_ref {kit.s_ref} must be the first grid transition")
    return kit


# ----------------------------------------------------------------------------
# Model subset
# ----------------------------------------------------------------------------

def library_section(kit, section):
    """Lines of one .lib section of the kit's model library."""
    try:
        lines = kit.model_library.read_text().splitlines()
    except OSError as error:
        raise KitError(f"{kit.model_library}: cannot read model library: {error}") from error
    inside, body = False, []
    for line in lines:
        words = line.split()
        if not inside and len(words) == 2 and words[0].lower() == ".lib" and words[1] == section:
            inside = True
            continue
        if inside and words and words[0].lower() == ".endl":
            return body
        if inside:
            body.append(line)
    raise KitError(f"{kit.model_library}: section '{section}' not found or not closed by .endl")


# The subset is cut from the section's includes whose names start with a [models] subset
# prefix. Expressions are scanned for names: a name followed by "(" is a function, any
# other is a parameter, which must be local to its subcircuit or defined globally.
TOKEN = re.compile(r"(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\w*)"
                   r"|(?P<name>[A-Za-z_]\w*)(?P<call>\s*\()?")
SPECIAL = re.compile(r"[{}()]|(?<!\w)(?P<name>[A-Za-z_]\w*)[ \t]*=(?!=)|[=<>!]=|=")
INLINE_COMMENT = re.compile(r"(?:;|(?<=\s)\$).*$")
# ngspice turns a parameter that calls a random function into a function drawn afresh
# wherever it is read, so every global parameter line in reach of one draws from the
# stream that .option seed starts. All of them are kept, so that a Monte Carlo deck draws
# its devices' mismatch in the order the whole library does.
RANDOM = ("agauss", "gauss", "aunif", "unif", "limit")
MODEL_PARENTHESES = re.compile(r"^(\.model\s+\S+\s+\S+)\s*\((.*)\)\s*$", re.IGNORECASE)


@dataclass
class Statement:
    first: int                      # index of its first physical line
    last: int                       # index of its last continuation line
    text: str                       # joined, without comments


@dataclass
class Subcircuit:
    name: str
    source: Path
    first: int
    last: int
    body: list                      # statements from .subckt to the last before .ends


@dataclass
class Parameter:
    name: str                       # lower case
    text: str                       # "name = value", the value as the kit writes it
    value: str


def statements(lines, where):
    """Logical lines of a SPICE text: comments dropped, continuations joined."""
    found = []
    for index, raw in enumerate(lines):
        code = raw.strip()
        if not code or code.startswith("*"):
            continue
        if ";" in code or "$" in code:
            code = INLINE_COMMENT.sub("", code).strip()
            if not code:
                continue
        if code.startswith("+"):
            if not found:
                raise KitError(f"{where} line {index + 1}: continuation '{code}' follows no "
                               "statement; the model subset cannot be drawn")
            found[-1].text += " " + code[1:].strip()
            found[-1].last = index
        else:
            found.append(Statement(index, index, code))
    return found


def split_assignments(text, where):
    """(words before the first assignment, [(name, value)]) of a statement."""
    depth, starts = 0, []
    for match in SPECIAL.finditer(text):
        character, name = match.group()[0], match.group("name")
        if name:
            if depth:
                continue
            start = match.start()
            if start and text[start - 1] not in " \t,":
                raise KitError(f"{where}: garbled assignment in '{text}'; the model subset "
                               "cannot be drawn")
            starts.append((start, name, match.end()))
        elif character in "{(":
            depth += 1
        elif character in "})":
            depth -= 1
            if depth < 0:
                break
        elif match.group() == "=" and not depth:
            raise KitError(f"{where}: garbled assignment in '{text}'; the model subset "
                           "cannot be drawn")
    if depth != 0:
        raise KitError(f"{where}: unbalanced braces or parentheses in '{text}'; the model "
                       "subset cannot be drawn")
    head = text[:starts[0][0]] if starts else text
    pairs = []
    for number, (_start, name, after) in enumerate(starts):
        stop = starts[number + 1][0] if number + 1 < len(starts) else len(text)
        value = text[after:stop].strip()
        if not value:
            raise KitError(f"{where}: {name} has no value in '{text}'; the model subset "
                           "cannot be drawn")
        pairs.append((name, value))
    return head.split(), pairs


def names_in(expression):
    """Parameter names an expression reads, in lower case; function names are left out."""
    return {match.group("name").lower() for match in TOKEN.finditer(expression)
            if match.group("name") and not match.group("call")}


def draws(expression):
    """Whether an expression calls one of ngspice's random functions."""
    return any(match.group("name").lower() in RANDOM for match in TOKEN.finditer(expression)
               if match.group("name") and match.group("call"))


def braced(text):
    """Text inside the top-level braces of a statement."""
    return " ".join(re.findall(r"\{([^{}]*)\}", text))


def read_model_file(path):
    """(lines, global items in order, subcircuits by lower-case name) of one model file."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise KitError(f"{path}: cannot read model file: {error}") from error
    items, subcircuits, inside = [], {}, None
    for statement in statements(lines, path):
        words = statement.text.split()
        keyword = words[0].lower()
        where = f"{path} line {statement.first + 1}"
        if inside is not None:
            if keyword == ".ends":
                if len(words) > 1 and words[1].lower() != inside.name.lower():
                    raise KitError(f"{where}: '.ends {words[1]}' closes subcircuit "
                                   f"{inside.name}; the model subset cannot be drawn")
                inside.last = statement.last
                subcircuits.setdefault(inside.name.lower(), []).append(inside)
                items.append(inside)
                inside = None
            elif keyword == ".subckt":
                raise KitError(f"{where}: subcircuit inside {inside.name}; the model subset "
                               "cannot be drawn")
            else:
                inside.body.append(statement)
            continue
        if keyword == ".subckt" and len(words) >= 2:
            inside = Subcircuit(words[1], path, statement.first, None, [statement])
        elif keyword in (".option", ".options"):
            items.append(statement)
        elif keyword == ".param":
            head, pairs = split_assignments(statement.text[len(words[0]):], where)
            if head or not pairs:
                raise KitError(f"{where}: garbled parameter line '{statement.text}'; the "
                               "model subset cannot be drawn")
            items += [Parameter(name.lower(), f"{name} = {value}", value)
                      for name, value in pairs]
        else:
            raise KitError(f"{where}: unexpected line '{statement.text}' outside a "
                           "subcircuit; the model subset cannot be drawn")
    if inside is not None:
        raise KitError(f"{path}: subcircuit {inside.name} is not closed by .ends; the model "
                       "subset cannot be drawn")
    return lines, items, subcircuits


def subcircuit_uses(subcircuit):
    """(global parameter names, subcircuits instanced) of one subcircuit."""
    local, models, read, calls, used_models = set(), set(), set(), set(), []
    for statement in subcircuit.body:
        where = f"{subcircuit.source} line {statement.first + 1}"
        text = statement.text
        keyword = text.split()[0].lower()
        if keyword == ".model":
            inner = MODEL_PARENTHESES.match(text)
            if inner:
                text = f"{inner.group(1)} {inner.group(2)}"
        head, pairs = split_assignments(text, where)
        read |= names_in(braced(" ".join(head)))
        for name, value in pairs:
            read |= names_in(value)
        if keyword in (".subckt", ".param"):
            if keyword == ".param" and len(head) != 1:
                raise KitError(f"{where}: garbled parameter line '{statement.text}'; the "
                               "model subset cannot be drawn")
            local |= {name.lower() for name, _value in pairs}
        elif keyword == ".model":
            if len(head) < 3:
                raise KitError(f"{where}: garbled model line; the model subset cannot be "
                               "drawn")
            models.add(head[1].lower())
        elif keyword.startswith("."):
            raise KitError(f"{where}: unexpected line '{statement.text}' in subcircuit "
                           f"{subcircuit.name}; the model subset cannot be drawn")
        elif keyword[0] == "m":
            if len(head) < 6:
                raise KitError(f"{where}: transistor line '{statement.text}' names no "
                               "model; the model subset cannot be drawn")
            used_models.append((head[5].lower(), where))
        elif keyword[0] == "x":
            if len(head) < 2:
                raise KitError(f"{where}: instance line '{statement.text}' names no "
                               "subcircuit; the model subset cannot be drawn")
            calls.add(head[-1].lower())
    for model, where in used_models:
        if model not in models and not any(name.startswith(model + ".") for name in models):
            raise KitError(f"{where}: model {model} is defined nowhere in subcircuit "
                           f"{subcircuit.name}; the model subset cannot be drawn")
    return read - local, calls


def model_subset(kit, section):
    """Text of the model subset: the section's parameter lines, then from each model file
    its option lines, the parameters that the kit's devices read or that draw random
    numbers, and the devices' subcircuits, in the order of the whole library."""
    body = library_section(kit, section)
    where = f"{kit.model_library} section '{section}'"
    base = kit.model_library.parent
    walk, sources = [], []
    for statement in statements(body, where):
        words = statement.text.split()
        keyword = words[0].lower()
        if keyword == ".param":
            walk.append(["section", statement, body[statement.first:statement.last + 1]])
        elif keyword == ".include" and len(words) == 2:
            target = words[1].strip("\"'")
            if any(Path(target).name.startswith(prefix) for prefix in kit.subset):
                walk.append(["file", target, None])
                sources.append(base / target)
        else:
            raise KitError(f"{kit.model_library}: section '{section}' has an unexpected line "
                           f"'{statement.text}'; the model subset cannot be drawn from it")
    missing = [prefix for prefix in kit.subset
               if not any(path.name.startswith(prefix) for path in sources)]
    if missing:
        raise KitError(f"{kit.model_library}: section '{section}' includes no file starting "
                       f"with {', '.join(missing)}; the model subset cannot be drawn from it")
    for path in sources:
        if not path.is_file():
            raise KitError(f"{path}: model file named by section '{section}' is missing")
    for step in walk:
        if step[0] == "file":
            step[2] = read_model_file(base / step[1])
    searched = f"section '{section}' of {kit.model_library} and {', '.join(map(str, sources))}"

    # global definitions, in the order ngspice reads them
    definitions, subcircuits, section_reads = {}, {}, set()
    for kind, name, content in walk:
        if kind == "section":
            head, pairs = split_assignments(name.text[len(".param"):], where)
            if head or not pairs:
                raise KitError(f"{where}: garbled parameter line '{name.text}'; the model "
                               "subset cannot be drawn")
            for parameter, value in pairs:
                definitions.setdefault(parameter.lower(), []).append(value)
                section_reads |= names_in(value)
            continue
        _lines, items, found = content
        for item in items:
            if isinstance(item, Parameter):
                definitions.setdefault(item.name, []).append(item.value)
        for key, entries in found.items():
            subcircuits.setdefault(key, []).extend(entries)

    # subcircuits of the kit's devices and those they instance
    wanted, queue, reads = {}, [(kit.nfet, "[devices] nfet"), (kit.pfet, "[devices] pfet")], {}
    while queue:
        device, user = queue.pop(0)
        key = device.lower()
        if key in wanted:
            continue
        entries = subcircuits.get(key, [])
        if len(entries) != 1:
            count = "is defined nowhere" if not entries else f"is defined {len(entries)} times"
            raise KitError(f"device {device} named by {user} of {kit.path} {count} as a "
                           f"subcircuit in {searched}; the model subset cannot be drawn")
        wanted[key] = entries[0]
        names, calls = subcircuit_uses(entries[0])
        for name in names:
            reads.setdefault(name, f"subcircuit {device}")
        queue += [(call, f"subcircuit {device}") for call in calls]

    # parameters that draw random numbers, and those that read them
    random = {name for name, values in definitions.items() if any(map(draws, values))}
    grown = True
    while grown:
        reached = {name for name, values in definitions.items()
                   if any(names_in(value) & random for value in values)}
        grown = not reached <= random
        random |= reached

    # parameters they read, with the parameters those read in turn
    for name in section_reads:
        reads.setdefault(name, f"section '{section}'")
    for name in random:
        reads.setdefault(name, "the random stream")
    needed, queue = set(), sorted(reads)
    while queue:
        name = queue.pop()
        if name in needed:
            continue
        if name not in definitions:
            raise KitError(f"parameter {name}, read by {reads[name]}, is defined nowhere in "
                           f"{searched}; the model subset cannot be drawn")
        needed.add(name)
        for value in definitions[name]:
            for read in names_in(value) - needed:
                reads.setdefault(read, f"parameter {name}")
                queue.append(read)

    # text, in the order of the whole library
    text = [f"* model subset of {kit.model_library.name} section {section}, written by twigs.kit",
            f"* subcircuits: {', '.join(entry.name for entry in wanted.values())}"]
    for kind, name, content in walk:
        if kind == "section":
            text += [line.strip() for line in content]
            continue
        lines, items, _found = content
        text.append(f"* from {name}")
        for item in items:
            # option lines whole, since one can set the scale of every w and l
            if isinstance(item, Statement):
                text += lines[item.first:item.last + 1]
            elif isinstance(item, Parameter):
                if item.name in needed:
                    text.append(f".param {item.text}")
            elif item.name.lower() in wanted:
                text += lines[item.first:item.last + 1]
    return "\n".join(text) + "\n"


def whole_library(kit, section):
    """Text that loads the whole model library section, for comparison runs."""
    return f'.lib "{kit.model_library}" {section}\n'


# ----------------------------------------------------------------------------
# Cell area
# ----------------------------------------------------------------------------

def cell_area(kit, kit_name):
    """Area in square microns from the SIZE of the cell's LEF macro."""
    try:
        text = kit.lef.read_text()
    except OSError as error:
        raise KitError(f"{kit.lef}: cannot read LEF: {error}") from error
    match = re.search(rf"^MACRO {re.escape(kit_name)}\s*$(.*?)^END {re.escape(kit_name)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{kit.lef}: no MACRO {kit_name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.MULTILINE)
    if not size:
        raise KitError(f"{kit.lef}: MACRO {kit_name} has no SIZE")
    return float(size.group(1)) * float(size.group(2))
