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
    subset: tuple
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


def model_subset(kit, section):
    """Text of the model subset: the section's parameter lines and the FET includes."""
    body = library_section(kit, section)
    base = kit.model_library.parent
    params, includes = [], []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".param":
            params.append(line.strip())
        elif keyword == ".include":
            target = words[1].strip("\"'")
            if any(Path(target).name.startswith(prefix) for prefix in kit.subset):
                includes.append(base / target)
        else:
            raise KitError(f"{kit.model_library}: section '{section}' has an unexpected line "
                           f"'{line.strip()}'; the model subset cannot be drawn from it")
    found = {prefix for prefix in kit.subset
             if any(path.name.startswith(prefix) for path in includes)}
    missing = [prefix for prefix in kit.subset if prefix not in found]
    if missing:
        raise KitError(f"{kit.model_library}: section '{section}' includes no file starting "
                       f"with {', '.join(missing)}; the model subset cannot be drawn from it")
    for path in includes:
        if not path.is_file():
            raise KitError(f"{path}: model file named by section '{section}' is missing")
    text = [f"* model subset of {kit.model_library.name} section {section}, written by twigs.kit"]
    text += params
    text += [f'.include "{path}"' for path in includes]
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
