# ----------------------------------------------------------------------------
# sta.py: OpenSTA timing of the mapped designs
# ----------------------------------------------------------------------------

import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from .files import run_group, write_atomic
from .liberty import LibertyError, read_cells, read_header

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "paths.tcl"

INVERTER = "sky130_fd_sc_hd__inv_1"
INVERTER_PIN = "A"
TIME_UNIT = 1e-9                    # s, the unit of times in the report
CAPACITANCE_UNIT = 1e-12            # F

# rounding
# write_sdf -digits 5 rounds every arc to 1e-5 ns, while the report prints seven
# digits. An arrival read back sums the rounded stages, so it may move by half an
# SDF step for each stage before it.
REPORT_STEP = 1e-7                  # ns
SDF_STEP = 1e-5                     # ns

RAMPS = (0.04, 0.32)                # ns, input transitions of the mapped designs

MARKER = "twigs-paths"
EDGES = {"^": "rise", "v": "fall"}

# ----------------------------------------------------------------------------
# Report lines
# ----------------------------------------------------------------------------

NUMBER = r"(-?\d+\.\d+)"
START = re.compile(r"^Startpoint: (\S+) \(input port\)$")
END = re.compile(r"^Endpoint: (\S+) \(output port\)$")
GROUP = re.compile(r"^Path Group: unconstrained$")
TYPE = re.compile(r"^Path Type: max$")
HEADER = re.compile(r"^Fanout\s+Cap\s+Slew\s+Delay\s+Time\s+Description$")
DASHES = re.compile(r"^-{20,}$")
EXTERNAL = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+([v^]) input external delay$")
POINT = re.compile(rf"^\s*(?:(\d+)\s+{NUMBER}\s+)?{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+"
                   r"([v^]) (\S+) \(([^()\s]+)\)$")
ARRIVAL = re.compile(rf"^\s*{NUMBER}\s+data arrival time$")
UNCONSTRAINED = re.compile(r"^\(Path is unconstrained\)$")

ANNOTATION_TITLE = re.compile(r"^\s*Not$")
ANNOTATION_HEADER = re.compile(r"^Delay type\s+Total\s+Annotated\s+Annotated$")
ANNOTATION_ROW = re.compile(r"^([a-z][a-z ]*[a-z])\s+(\d+)\s+(\d+)\s+(\d+)$")
ANNOTATION_TOTAL = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)$")


class StaError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    pin: str                        # a[0], _18_/A, sum[3]
    cell: str                       # library cell, or in/out for a port
    edge: str                       # rise or fall
    arrival: float                  # ns
    slew: float                     # ns
    delay: float                    # ns, incremental
    cap: object                     # pf on driver rows, else None
    fanout: object                  # on driver rows, else None


@dataclass(frozen=True)
class TimedPath:
    start: str
    end: str
    points: tuple                   # input external delay row left out
    arrival: float                  # data arrival time, ns


@dataclass(frozen=True)
class StaResult:
    design: str
    transition: float               # ns
    paths: tuple
    report: Path
    sdf: Path


@dataclass(frozen=True)
class Section:
    begin: dict                     # key value pairs of the markers
    end: dict
    lines: tuple                    # (line number, text)


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

def _marker(text, number, source):
    words = text.split()
    if len(words) < 2 or words[1] not in ("begin", "end") or len(words) % 2:
        raise StaError(f"{source}:{number}: marker {text!r} is not "
                       f"'{MARKER} begin|end' followed by key value pairs")
    values = dict(zip(words[2::2], words[3::2]))
    if len(values) * 2 != len(words) - 2 or "section" not in values:
        raise StaError(f"{source}:{number}: marker {text!r} has repeated keys or no section")
    return words[1], values


def _sections(text, source):
    """Report sections by name; every line outside them must be blank."""
    sections = {}
    current = None
    lines = []
    number = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(("Warning", "Error")):
            raise StaError(f"{source}:{number}: OpenSTA reported {line.strip()!r}")
        if line.startswith(MARKER):
            kind, values = _marker(line, number, source)
            name = values["section"]
            if kind == "begin":
                if current is not None:
                    raise StaError(f"{source}:{number}: section {name} begins inside "
                                   f"section {current[1]['section']}")
                if name in sections:
                    raise StaError(f"{source}:{number}: section {name} appears twice")
                current, lines = (number, values), []
            else:
                if current is None or current[1]["section"] != name:
                    raise StaError(f"{source}:{number}: end of section {name} without "
                                   f"its begin marker")
                sections[name] = Section(current[1], values, tuple(lines))
                current = None
        elif current is not None:
            lines.append((number, line.rstrip()))
        elif line.strip():
            raise StaError(f"{source}:{number}: line outside every section: {line.strip()!r}")
    if current is not None:
        raise StaError(f"{source}: section {current[1]['section']} (begun on line "
                       f"{current[0]}) has no end marker; the report is cut short after "
                       f"line {number}")
    return sections


def _section(sections, name, source):
    if name not in sections:
        raise StaError(f"{source}: no {name} section; expected the output of sta/paths.tcl")
    return sections[name]


def _whole(values, key, section, source):
    try:
        return int(values[key])
    except (KeyError, ValueError):
        raise StaError(f"{source}: marker of section {section} holds {key} "
                       f"{values.get(key)!r}; expected a whole number") from None


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

def _point(match):
    fanout, cap, slew, delay, arrival, edge, pin, cell = match.groups()
    return Point(pin=pin, cell=cell, edge=EDGES[edge], arrival=float(arrival),
                 slew=float(slew), delay=float(delay),
                 cap=None if cap is None else float(cap),
                 fanout=None if fanout is None else int(fanout))


def _check_path(path, where):
    points = path.points
    if not points:
        raise StaError(f"{where}: path {path.start} to {path.end} has no points")
    if points[0].pin != path.start or points[0].cell != "in":
        raise StaError(f"{where}: path starts at {path.start} but its first point is "
                       f"{points[0].pin} ({points[0].cell})")
    if points[-1].pin != path.end or points[-1].cell != "out":
        raise StaError(f"{where}: path ends at {path.end} but its last point is "
                       f"{points[-1].pin} ({points[-1].cell})")
    if points[-1].arrival != path.arrival:
        raise StaError(f"{where}: data arrival time {path.arrival} differs from the "
                       f"arrival {points[-1].arrival} at {path.end}")
    for previous, point in zip(points, points[1:]):
        if point.arrival < previous.arrival:
            raise StaError(f"{where}: arrival falls from {previous.arrival} at "
                           f"{previous.pin} to {point.arrival} at {point.pin}")
        if abs(previous.arrival + point.delay - point.arrival) > 2 * REPORT_STEP:
            raise StaError(f"{where}: arrival {point.arrival} at {point.pin} is not "
                           f"{previous.arrival} + {point.delay}")


def _paths(section, name, source):
    """Timed paths of one report_checks section, each block read line by line."""
    forms = (START, END, GROUP, TYPE, HEADER, DASHES, EXTERNAL)
    paths = []
    step = 0
    start = end = None
    points = []
    arrival = None
    for number, line in section.lines:
        if not line.strip():
            continue
        where = f"{source}:{number}"
        if step < len(forms):
            match = forms[step].match(line)
            if match is None and step == 0:
                raise StaError(f"{where}: expected a Startpoint line in section {name}, "
                               f"found {line.strip()!r}")
            if match is None:
                raise StaError(f"{where}: expected {forms[step].pattern!r} in the path "
                               f"block from {start}, found {line.strip()!r}")
            if step == 0:
                start, points, arrival = match.group(1), [], None
            elif step == 1:
                end = match.group(1)
            step += 1
        elif step == len(forms):
            match = POINT.match(line)
            if match is not None:
                points.append(_point(match))
                continue
            match = ARRIVAL.match(line)
            if match is None and DASHES.match(line):
                raise StaError(f"{where}: the path from {start} to {end} has no data "
                               f"arrival time")
            if match is None:
                raise StaError(f"{where}: unreadable row in the path from {start} to "
                               f"{end}: {line.strip()!r}")
            arrival = float(match.group(1))
            step += 1
        elif step == len(forms) + 1:
            if not DASHES.match(line):
                raise StaError(f"{where}: expected dashes after the data arrival time, "
                               f"found {line.strip()!r}")
            step += 1
        else:
            if not UNCONSTRAINED.match(line):
                raise StaError(f"{where}: expected '(Path is unconstrained)', "
                               f"found {line.strip()!r}")
            path = TimedPath(start, end, tuple(points), arrival)
            _check_path(path, where)
            paths.append(path)
            step = 0
    if step:
        raise StaError(f"{source}: section {name} ends inside the path from {start} to "
                       f"{end}; expected its block down to '(Path is unconstrained)'")
    return tuple(paths)


def _counted_paths(sections, name, source):
    section = _section(sections, name, source)
    paths = _paths(section, name, source)
    asked = _whole(section.begin, "paths", name, source)
    found = _whole(section.end, "found", name, source)
    if found != len(paths):
        raise StaError(f"{source}: section {name} holds {len(paths)} paths, but OpenSTA "
                       f"found {found}")
    if not 0 < found <= asked:
        raise StaError(f"{source}: section {name} holds {found} paths; expected 1 to "
                       f"{asked}")
    return paths


def parse_report(text, source):
    """Timed paths between the timing markers of an OpenSTA report of paths.tcl."""
    return _counted_paths(_sections(text, source), "timing", source)


def _key(path):
    return tuple((point.pin, point.edge) for point in path.points)


def compare_paths(before, after, source):
    """Fails unless the paths after the SDF read-back are those before it, within
    the SDF rounding."""
    earlier = {_key(path): path for path in before}
    later = {_key(path): path for path in after}
    for key, path in later.items():
        if key not in earlier:
            raise StaError(f"{source}: after the SDF read-back the path from {path.start} "
                           f"to {path.end} ({path.arrival} ns) is new, so the SDF times "
                           f"the design otherwise than the library")
    for key, path in earlier.items():
        if key not in later:
            raise StaError(f"{source}: after the SDF read-back the path from {path.start} "
                           f"to {path.end} ({path.arrival} ns) is gone")
        stages = 0
        for old, new in zip(path.points, later[key].points):
            stages += old.cap is not None and old.cell != "in"
            step = SDF_STEP / 2 + REPORT_STEP
            arrival = SDF_STEP / 2 * stages + REPORT_STEP
            if (abs(new.delay - old.delay) > step or abs(new.slew - old.slew) > step
                    or abs(new.arrival - old.arrival) > arrival):
                raise StaError(f"{source}: at {old.pin} of the path from {path.start} to "
                               f"{path.end} the SDF read-back gives delay {new.delay}, "
                               f"slew {new.slew}, arrival {new.arrival}; before it "
                               f"{old.delay}, {old.slew}, {old.arrival}")


def parse_readback(text, source, before):
    """Timed paths after the SDF read-back, checked against those before it."""
    after = _counted_paths(_sections(text, source), "readback", source)
    compare_paths(before, after, source)
    return after


def parse_annotation(text, source):
    """Number of arcs annotated from the SDF; fails where any is left out."""
    return _annotated(_sections(text, source), source)


def _annotated(sections, source):
    section = _section(sections, "annotation", source)
    rows = []
    total = None
    dashes = 0
    for number, line in section.lines:
        if not line.strip() or ANNOTATION_TITLE.match(line) or ANNOTATION_HEADER.match(line):
            continue
        where = f"{source}:{number}"
        if DASHES.match(line):
            dashes += 1
        elif (match := ANNOTATION_ROW.match(line)) and dashes == 1:
            rows.append((match.group(1), *map(int, match.groups()[1:])))
        elif (match := ANNOTATION_TOTAL.match(line)) and dashes == 2 and total is None:
            total = tuple(map(int, match.groups()))
        else:
            raise StaError(f"{where}: unreadable line in the annotation table: "
                           f"{line.strip()!r}")
    if total is None:
        raise StaError(f"{source}: the annotation table has no total row")
    sums = tuple(sum(row[column] for row in rows) for column in (1, 2, 3))
    if sums != total:
        raise StaError(f"{source}: annotation rows add up to {sums}, the total row says "
                       f"{total}")
    arcs, annotated, missing = total
    if arcs == 0 or missing != 0 or annotated != arcs:
        raise StaError(f"{source}: the SDF annotates {annotated} of {arcs} arcs and leaves "
                       f"{missing} out; expected every arc annotated")
    return annotated


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def library_load(liberty_path):
    """Rise and fall capacitance of one inv_1 input pin, once the library's units are
    those in which the report is read."""
    _require_units(Path(liberty_path))
    return load_of_inverter(liberty_path)


def load_of_inverter(liberty_path):
    """Rise and fall capacitance of one inv_1 input pin, in the library's unit."""
    try:
        cells = read_cells(liberty_path, [INVERTER])
    except LibertyError as error:
        raise StaError(f"{liberty_path}: cannot read {INVERTER}: {error}") from None
    if INVERTER not in cells:
        raise StaError(f"{liberty_path}: no cell {INVERTER}; expected it as the load "
                       f"of the outputs")
    pin = cells[INVERTER].pins.get(INVERTER_PIN)
    if pin is None or pin.rise_capacitance is None or pin.fall_capacitance is None:
        raise StaError(f"{liberty_path}: {INVERTER} has no rise_capacitance and "
                       f"fall_capacitance on pin {INVERTER_PIN}")
    return pin.rise_capacitance, pin.fall_capacitance


def _require_units(liberty_path):
    try:
        header = read_header(liberty_path)
    except LibertyError as error:
        raise StaError(f"{liberty_path}: cannot read the header: {error}") from None
    for label, found, expected in (("time", header.time_unit, TIME_UNIT),
                                   ("capacitance", header.capacitance_unit,
                                    CAPACITANCE_UNIT)):
        if abs(found / expected - 1) > 1e-9:
            raise StaError(f"{liberty_path}: {label} unit is {found:g}; expected "
                           f"{expected:g}, in which twigs.sta reads the report")


# ----------------------------------------------------------------------------
# One design
# ----------------------------------------------------------------------------

def find_sta():
    sta = shutil.which("sta")
    if sta is None:
        raise StaError("sta: not found on the PATH; the timing of paths needs OpenSTA")
    return sta


def run_sta(command, folder, environment, netlist):
    """Exit status and output of OpenSTA, run in a process group of its own."""
    try:
        return run_group(command, folder, environment)
    except OSError as error:
        raise StaError(f"{netlist}: sta ({command[0]}) cannot be run: "
                       f"{error.strerror or error}") from None


def _last_lines(text, count=3):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return " | ".join(lines[-count:]) or "no output"


def time_design(liberty, netlist, top, transition, folder, count=10, load=None):
    """The count slowest paths of a mapped netlist, timed by OpenSTA on the
    library, with the SDF written and read back to the same arrivals. load is
    library_load of the library, read here where it is not given."""
    sta = find_sta()
    liberty, netlist, folder = Path(liberty).resolve(), Path(netlist).resolve(), Path(folder)
    for path, what in ((SCRIPT, "OpenSTA script"), (liberty, "Liberty"),
                       (netlist, "mapped netlist")):
        if not path.is_file():
            raise StaError(f"{path}: no such {what}")
    rise, fall = library_load(liberty) if load is None else load

    folder.mkdir(parents=True, exist_ok=True)
    value = repr(float(transition))
    report = folder / f"sta_{top}_{value}.txt"
    sdf = (folder / f"{top}.sdf").resolve()
    sdf.unlink(missing_ok=True)
    environment = dict(os.environ,
                       TWIGS_LIBERTY=str(liberty), TWIGS_NETLIST=str(netlist),
                       TWIGS_TOP=top, TWIGS_TRANSITION=value,
                       TWIGS_LOAD_RISE=repr(rise), TWIGS_LOAD_FALL=repr(fall),
                       TWIGS_PATHS=str(count), TWIGS_SDF=str(sdf))
    command = [sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    status, output = run_sta(command, folder, environment, netlist)
    write_atomic(report, output)
    if status != 0:
        raise StaError(f"{netlist}: sta exited with status {status} timing {top} "
                       f"(report {report}): {_last_lines(output)}")

    sections = _sections(output, report)
    expected = {"design": top, "transition": value, "paths": str(count)}
    for name in ("timing", "readback"):
        begin = _section(sections, name, report).begin
        for key, wanted in expected.items():
            if begin.get(key) != wanted:
                raise StaError(f"{report}: the {name} section is for {key} "
                               f"{begin.get(key)!r}; expected {wanted!r}")
    paths = _counted_paths(sections, "timing", report)
    if not sdf.is_file():
        raise StaError(f"{sdf}: no SDF; expected write_sdf of {SCRIPT.name} to write it")
    _annotated(sections, report)
    compare_paths(paths, _counted_paths(sections, "readback", report), report)
    return StaResult(design=top, transition=transition, paths=paths, report=report, sdf=sdf)
