# ----------------------------------------------------------------------------
# paths.py: timed paths of the mapped designs against ngspice
# ----------------------------------------------------------------------------

import hashlib
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import decks, flow, liberty, mapping, sta
from .files import write_atomic
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# settings
RAMPS          = (0.04, 0.32)    # ns, input transition of each OpenSTA run
PATH_COUNT     = 10              # slowest paths of each design
PATH_LIMIT     = 0.10            # OpenSTA against the slowest vector, relative
MAX_INPUTS     = 12
LOAD_CELL      = "inv_1"
SETTLE_FACTOR  = 3               # run length, in OpenSTA arrivals of the slowest path served
DIGEST_DIGITS  = 10

PS = 1e12
FF = 1e15


class PathError(Exception):
    pass


# ----------------------------------------------------------------------------
# Mapped netlist
# ----------------------------------------------------------------------------

COMMENT     = re.compile(r"/\*.*?\*/|//[^\n]*", re.S)
HEADER      = re.compile(r"^module\s+([A-Za-z_]\w*)\s*\(([^()]*)\)$")
DECLARATION = re.compile(r"^(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s+)?([A-Za-z_]\w*)$")
ASSIGN      = re.compile(r"^assign\s+(\S+)\s*=\s*(\S+)$")
INSTANCE    = re.compile(r"^([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\((.*)\)$", re.S)
CONNECTION  = re.compile(r"^\.([A-Za-z_]\w*)\s*\(\s*([^()]*?)\s*\)$")
BIT         = re.compile(r"^([A-Za-z_]\w*)(?:\[(\d+)\])?$")
CONSTANT    = re.compile(r"^1'[bh]([01])$")
CONSTANTS   = ("0", "1")


@dataclass(frozen=True)
class Instance:
    name: str
    cell: object                    # cells.Cell
    inputs: dict                    # pin -> net number, or "0" / "1" where tied
    output: int                     # net number


@dataclass(frozen=True)
class Netlist:
    top: str
    inputs: tuple                   # (label, net) of every input bit, in declaration order
    outputs: tuple                  # (label, net) of every output bit
    instances: tuple                # in order of evaluation, drivers first
    nets: dict = field(repr=False)  # bit label -> net number
    names: tuple = field(repr=False)   # net number -> label for reports

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise PathError(f"{self.top}: no instance {name}")

    def net_of(self, pin):
        """Net of an OpenSTA pin: a port bit (a[0]) or an instance pin (_18_/A)."""
        if "/" not in pin:
            if pin not in self.nets:
                raise PathError(f"{self.top}: no port or net {pin}")
            return self.nets[pin]
        name, port = pin.rsplit("/", 1)
        instance = self.instance(name)
        if port == instance.cell.output:
            return instance.output
        if port not in instance.inputs:
            raise PathError(f"{self.top}: {name} ({instance.cell.name}) has no pin {port}")
        net = instance.inputs[port]
        if net in CONSTANTS:
            raise PathError(f"{self.top}: pin {pin} is tied to {net}, so no path runs through it")
        return net


def statements(text, source):
    """The statements of the one module of a structural Verilog netlist."""
    body = COMMENT.sub(" ", text)
    if body.count("endmodule") != 1:
        raise PathError(f"{source}: expected exactly one module, found "
                        f"{body.count('endmodule')} endmodule lines")
    body, tail = body.split("endmodule")
    if tail.strip():
        raise PathError(f"{source}: text after endmodule: {tail.strip()[:40]!r}")
    parts = [" ".join(part.split()) for part in body.split(";")]
    if parts[-1]:
        raise PathError(f"{source}: statement without its semicolon: {parts[-1][:60]!r}")
    return [part for part in parts[:-1]]


def bit_labels(name, bounds):
    if bounds is None:
        return [name]
    high, low = bounds
    if high < low:
        raise PathError(f"ascending range [{high}:{low}] of {name} is not read")
    return [f"{name}[{index}]" for index in range(low, high + 1)]


def read_verilog(path, cells):
    """Netlist of a mapped design as write_verilog writes it; cells maps kit names to
    cells.Cell records."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PathError(f"{path}: cannot read the mapped netlist ({error.strerror})") from None
    parts = statements(text, path)
    if not parts:
        raise PathError(f"{path}: no module")
    header = HEADER.match(parts[0])
    if header is None:
        raise PathError(f"{path}: expected a module header, found {parts[0][:60]!r}")
    top = header.group(1)

    declared, directions, assigns, placed = {}, {}, [], []
    for part in parts[1:]:
        if not part:
            raise PathError(f"{path}: empty statement in {top}")
        declaration = DECLARATION.match(part)
        if declaration:
            kind, high, low, name = declaration.groups()
            bounds = None if high is None else (int(high), int(low))
            if name in declared and declared[name] != bounds:
                raise PathError(f"{path}: {name} is declared with two ranges")
            declared[name] = bounds
            if kind != "wire":
                directions[name] = kind
            continue
        assign = ASSIGN.match(part)
        if assign:
            assigns.append(assign.groups())
            continue
        instance = INSTANCE.match(part)
        if instance:
            placed.append(instance.groups())
            continue
        raise PathError(f"{path}: statement not read: {part[:80]!r}")

    # bits and their nets, assign statements joining two bits into one net
    labels = [label for name, bounds in declared.items() for label in bit_labels(name, bounds)]
    parent = {label: label for label in labels}

    def root(label):
        while parent[label] != label:
            parent[label] = parent[parent[label]]
            label = parent[label]
        return label

    def bit(text, where):
        match = BIT.match(text)
        if match is None:
            raise PathError(f"{path}: {where}: {text!r} is not one bit of a net")
        name, index = match.groups()
        if name not in declared:
            raise PathError(f"{path}: {where}: {name} is not declared")
        bounds = declared[name]
        if (bounds is None) != (index is None):
            raise PathError(f"{path}: {where}: {text} does not name exactly one bit of {name}")
        label = name if index is None else f"{name}[{int(index)}]"
        if label not in parent:
            raise PathError(f"{path}: {where}: {label} lies outside the range of {name}")
        return label

    for left, right in assigns:
        first, second = root(bit(left, "assign")), root(bit(right, "assign"))
        if first != second:
            parent[first] = second

    roots = sorted({root(label) for label in labels}, key=labels.index)
    number = {label: roots.index(root(label)) for label in labels}
    names = tuple(roots)

    # ports
    ports = {"input": [], "output": []}
    for name, kind in directions.items():
        if kind not in ports:
            raise PathError(f"{path}: port {name} is {kind}; expected input or output")
        ports[kind].extend((label, number[label]) for label in bit_labels(name, declared[name]))
    header_ports = [name.strip() for name in header.group(2).split(",") if name.strip()]
    if sorted(header_ports) != sorted(directions):
        raise PathError(f"{path}: header ports {', '.join(header_ports)} differ from the "
                        f"declared inputs and outputs {', '.join(directions)}")

    # instances
    instances, driver = [], {}
    for net in {net for _label, net in ports["input"]}:
        driver[net] = "input"
    for kit_name, name, body in placed:
        if kit_name not in cells:
            raise PathError(f"{path}: {name} is a {kit_name}, which is not a written cell")
        cell = cells[kit_name]
        pins = {}
        for connection in (item.strip() for item in body.split(",")):
            match = CONNECTION.match(connection)
            if match is None:
                raise PathError(f"{path}: {name}: connection {connection!r} not read")
            pin, target = match.groups()
            if pin in pins:
                raise PathError(f"{path}: {name}: pin {pin} is connected twice")
            constant = CONSTANT.match(target)
            pins[pin] = constant.group(1) if constant else number[bit(target, name)]
        expected = set(cell.inputs) | {cell.output}
        if set(pins) != expected:
            raise PathError(f"{path}: {name} ({cell.name}) connects {', '.join(sorted(pins))}; "
                            f"expected {', '.join(sorted(expected))}")
        output = pins.pop(cell.output)
        if output in CONSTANTS:
            raise PathError(f"{path}: {name} drives the constant {output}")
        if output in driver:
            raise PathError(f"{path}: net {names[output]} has two drivers ({driver[output]} "
                            f"and {name})")
        driver[output] = name
        instances.append(Instance(name, cell, pins, output))

    # drivers before loads
    ordered, known = [], {net for net, kind in driver.items() if kind == "input"}
    remaining = list(instances)
    while remaining:
        ready = [instance for instance in remaining
                 if all(net in CONSTANTS or net in known for net in instance.inputs.values())]
        if not ready:
            undriven = sorted({names[net] for instance in remaining
                               for net in instance.inputs.values()
                               if net not in CONSTANTS and net not in driver})
            raise PathError(f"{path}: {top} has " + (
                f"undriven nets {', '.join(undriven)}" if undriven else "a combinational loop"))
        for instance in ready:
            ordered.append(instance)
            known.add(instance.output)
            remaining.remove(instance)
    for label, net in ports["output"]:
        if driver.get(net) in (None, "input"):
            raise PathError(f"{path}: output {label} is not driven by a cell")
    if len(ports["input"]) > MAX_INPUTS:
        raise PathError(f"{path}: {len(ports['input'])} input bits; the vector search takes "
                        f"at most {MAX_INPUTS}")
    return Netlist(top, tuple(ports["input"]), tuple(ports["output"]), tuple(ordered),
                   number, names)


# ----------------------------------------------------------------------------
# Logic values of every input vector
# ----------------------------------------------------------------------------

def truth_table(cell):
    """Output of a cell for every input level, index bit i being input i."""
    return np.array([cell.logic({pin: (index >> position) & 1
                                 for position, pin in enumerate(cell.inputs)})
                     for index in range(1 << len(cell.inputs))], dtype=np.uint8)


def evaluate(netlist):
    """Level of every net (columns) for every input vector (rows); row bit i is input i."""
    count = len(netlist.inputs)
    rows = np.arange(1 << count)
    values = np.zeros((rows.size, len(netlist.names)), dtype=np.uint8)
    for position, (_label, net) in enumerate(netlist.inputs):
        values[:, net] = (rows >> position) & 1
    for instance in netlist.instances:
        table = truth_table(instance.cell)
        index = np.zeros(rows.size, dtype=np.int64)
        for position, pin in enumerate(instance.cell.inputs):
            net = instance.inputs[pin]
            level = int(net) if net in CONSTANTS else values[:, net]
            index |= np.asarray(level, dtype=np.int64) << position
        values[:, instance.output] = table[index]
    return values


# ----------------------------------------------------------------------------
# Paths and their sensitising vectors
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    instance: object                # Instance
    pin: str                        # input pin on the path
    point: int                      # index of its output row among the path's points


@dataclass(frozen=True)
class Sensitised:
    path: object                    # sta.TimedPath
    start: int                      # position of the start among the netlist's inputs
    nets: tuple                     # net of every point
    stages: tuple
    vectors: tuple                  # rows with the start at its first level
    side_switching: int             # vectors that switch the path with a side input too


def path_stages(netlist, path):
    """Net of every point and the cell stages of an OpenSTA path, checked for shape."""
    points = path.points
    where = f"{netlist.top} path {path.start} to {path.end}"
    if len(points) < 4 or (len(points) - 2) % 2:
        raise PathError(f"{where}: {len(points)} points; expected a port, pairs of cell "
                        "input and output pins, and a port")
    input_labels = [label for label, _net in netlist.inputs]
    output_labels = [label for label, _net in netlist.outputs]
    if points[0].pin not in input_labels:
        raise PathError(f"{where}: starts at {points[0].pin}, which is not an input port")
    if points[-1].pin not in output_labels:
        raise PathError(f"{where}: ends at {points[-1].pin}, which is not an output port")
    nets = [netlist.net_of(point.pin) for point in points]
    stages = []
    for index in range(1, len(points) - 1, 2):
        entry, exit = points[index], points[index + 1]
        name, pin = entry.pin.rsplit("/", 1) if "/" in entry.pin else (None, None)
        if name is None or "/" not in exit.pin or exit.pin.rsplit("/", 1)[0] != name:
            raise PathError(f"{where}: {entry.pin} and {exit.pin} are not the input and "
                            "output of one cell")
        instance = netlist.instance(name)
        if exit.pin.rsplit("/", 1)[1] != instance.cell.output:
            raise PathError(f"{where}: {exit.pin} is not the output of {name}")
        if nets[index] != nets[index - 1]:
            raise PathError(f"{where}: {entry.pin} is not on the net of {points[index - 1].pin}")
        stages.append(Stage(instance, pin, index + 1))
    if nets[-1] != nets[-2]:
        raise PathError(f"{where}: {points[-1].pin} is not on the net of {points[-2].pin}")
    return input_labels.index(points[0].pin), tuple(nets), tuple(stages)


def sensitise(netlist, values, path):
    """Every vector that switches each net of the path in OpenSTA's sense, with every
    other input of a cell on the path steady."""
    start, nets, stages = path_stages(netlist, path)
    rows = np.arange(values.shape[0])
    first_level = 0 if path.points[0].edge == "rise" else 1
    before = rows[((rows >> start) & 1) == first_level]
    after = before ^ (1 << start)

    switching = np.ones(before.size, dtype=bool)
    for point, net in zip(path.points, nets):
        if point.edge not in ("rise", "fall"):
            raise PathError(f"{netlist.top}: point {point.pin} has edge {point.edge!r}")
        level = 0 if point.edge == "rise" else 1
        switching &= (values[before, net] == level) & (values[after, net] == 1 - level)

    steady = np.ones(before.size, dtype=bool)
    for stage in stages:
        for pin, net in stage.instance.inputs.items():
            if pin != stage.pin and net not in CONSTANTS:
                steady &= values[before, net] == values[after, net]
    chosen = before[switching & steady]
    return Sensitised(path, start, nets, stages, tuple(int(row) for row in chosen),
                      int(np.count_nonzero(switching & ~steady)))


def vector_label(netlist, row, start, edge):
    """Input levels in declaration order, the start written r or f."""
    return "".join(("r" if edge == "rise" else "f") if position == start
                   else str((row >> position) & 1) for position in range(len(netlist.inputs)))


# ----------------------------------------------------------------------------
# Decks of the drawn cells
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    """One deck: the start switching once with the other inputs held at a vector."""
    start: int
    edge: str
    row: int
    nets: tuple                     # measured nets, the start first
    stop: float                     # s, end of the transient


def node(net):
    return f"n{net}"


def instance_ports(kit, cell, ports, levels):
    """Nodes of a cell's subcircuit ports; levels maps pins to node names."""
    supplies = kit.supplies
    nodes = {supplies["power"]: "vpwr", supplies["nwell"]: "vpwr",
             supplies["ground"]: "vgnd", supplies["pwell"]: "vgnd", **levels}
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise PathError(f"{cell.kit_name}: ports {', '.join(missing)} have no connection")
    return " ".join(nodes[port] for port in ports)


def render(job, header, design, netlist, values, run, transition, folder):
    """Text and path of one run's deck."""
    kit, corner = job.kit, job.corner
    vdd = corner.vdd
    window = decks.timing(header, transition, [0.0])
    ramp, lead, tmax = window["ramp"], window["start"], window["tmax"]
    before = run.row
    after = run.row ^ (1 << run.start)

    # cell netlists
    texts, ports = {}, {}
    used = [instance.cell for instance in netlist.instances] + [job_cell(job, LOAD_CELL)]
    for cell in used:
        if cell.kit_name not in texts:
            texts[cell.kit_name] = cell.netlist_path.read_text().strip()
            ports[cell.kit_name] = decks.subckt_ports(texts[cell.kit_name], cell.kit_name)

    # inputs
    sources = []
    for position, (label, net) in enumerate(netlist.inputs):
        first = ((before >> position) & 1) * vdd
        if position == run.start:
            last = vdd - first
            sources.append(f"vi{net} {node(net)} 0 PWL(0 {decks.fmt(first)} {decks.fmt(lead)} "
                           f"{decks.fmt(first)} {decks.fmt(lead + ramp)} {decks.fmt(last)})"
                           f"  $ {label}")
        else:
            sources.append(f"vi{net} {node(net)} 0 {decks.fmt(first)}  $ {label}")

    # cells, each output through its sensor
    lines = []
    for instance in netlist.instances:
        cell = instance.cell
        levels = {pin: ("vpwr" if net == "1" else "vgnd") if net in CONSTANTS else node(net)
                  for pin, net in instance.inputs.items()}
        levels[cell.output] = f"o{instance.output}"
        lines.append(f"x{instance.name} {instance_ports(kit, cell, ports[cell.kit_name], levels)}"
                     f" {cell.kit_name}")
        lines.append(f"vs{instance.output} o{instance.output} {node(instance.output)} 0")

    # loads
    load = job_cell(job, LOAD_CELL)
    loads = [f"xload{index} "
             f"{instance_ports(kit, load, ports[load.kit_name], {load.inputs[0]: node(net), load.output: f'load{index}'})}"
             f" {load.kit_name}  $ {label}"
             for index, (label, net) in enumerate(netlist.outputs)]

    # measurements
    lower, upper = header.slew_lower * vdd, header.slew_upper * vdd
    measured = []
    for net in run.nets:
        rises = values[before, net] == 0
        sensor = f"vi{net}" if any(net == other for _label, other in netlist.inputs) \
            else f"vs{net}"
        measured.append({
            "node": node(net), "direction": "RISE" if rises else "FALL",
            "half": decks.fmt(header.delay_threshold * vdd),
            "first": decks.fmt(lower if rises else upper),
            "second": decks.fmt(upper if rises else lower), "sensor": sensor})

    edge = run.edge
    vector = vector_label(netlist, before, run.start, edge)
    text = decks.template("path.sp").render(
        design=design, start=netlist.inputs[run.start][0], edge=edge, vector=vector,
        transition=transition, corner=corner, subset=str(job.subset),
        netlists=list(texts.values()), options=decks.OPTIONS, sources=sources,
        instances=lines, loads=loads, nets=measured, tstep=decks.fmt(tmax),
        tstop=decks.fmt(run.stop), tmax=decks.fmt(tmax), t_end=decks.fmt(run.stop - tmax))
    digest = hashlib.sha256(text.encode()).hexdigest()[:DIGEST_DIGITS]
    path = Path(folder) / design / f"s{transition:.2f}_{vector}_{digest}.sp"
    plan = {"nets": run.nets, "finals": [int(values[after, net]) for net in run.nets],
            "vdd": vdd, "derate": header.slew_derate_from_library, "stop": run.stop}
    return text, path, plan


def job_cell(job, name):
    for cell in job.cells:
        if cell.name == name:
            return cell
    raise PathError(f"{name} is not among the cells of this run")


def read_run(steps, plan, source):
    """Arrival (s, after the start's crossing), slew (s) and load (F) of every net."""
    vdd = plan["vdd"]
    if len(steps) != len(plan["nets"]):
        raise PathError(f"{source}: {len(steps)} nets measured; expected {len(plan['nets'])}")
    records = {}
    for index, (step, net, final) in enumerate(zip(steps, plan["nets"], plan["finals"])):
        absent = [name for name in ("time", "first", "second", "charge", "settled")
                  if step.get(name) is None]
        if absent:
            raise PathError(f"{source}: net {index} lacks {', '.join(absent)}")
        if abs(step["settled"] - final * vdd) > decks.SETTLE_TOLERANCE * vdd:
            raise PathError(f"{source}: net {index} at {step['settled']:.4g} V has not settled "
                            f"to {final * vdd:.4g} V by the end of the run")
        slew = (step["second"] - step["first"]) / plan["derate"]
        if slew <= 0:
            raise PathError(f"{source}: net {index} transition {slew:.4g} s is not positive")
        records[net] = {"time": step["time"], "slew": slew,
                        "load": abs(step["charge"]) / vdd}
    start = records[plan["nets"][0]]["time"]
    for record in records.values():
        record["arrival"] = record.pop("time") - start
    return records


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclass
class Compared:
    design: str
    transition: float               # ns
    rank: int                       # place among OpenSTA's slowest paths, from 1
    sensitised: object              # Sensitised
    delays: dict = field(default_factory=dict)   # row -> s, ngspice arrival at the end
    stages: list = field(default_factory=list)   # rows of the stage table, slowest vector

    @property
    def path(self):
        return self.sensitised.path

    @property
    def false(self):
        return not self.sensitised.vectors

    @property
    def slowest_row(self):
        return max(self.delays, key=lambda row: (self.delays[row], -row))

    @property
    def slowest(self):
        return self.delays[self.slowest_row]

    @property
    def sta_delay(self):
        return self.path.arrival * 1e-9

    @property
    def error(self):
        return (self.sta_delay - self.slowest) / self.slowest

    @property
    def spread(self):
        low = min(self.delays.values())
        return self.slowest / low - 1

    def cells(self):
        return {stage.instance.cell.kit_name for stage in self.sensitised.stages}


def worst_path(compared):
    """The compared path with the largest error in size; the first of equals."""
    chosen = None
    for item in compared:
        if item.false:
            continue
        if chosen is None or abs(item.error) > abs(chosen.error):
            chosen = item
    return chosen


def stage_rows(item, records):
    """OpenSTA's arrival, slew and load beside ngspice's at every driving pin."""
    rows = []
    points = item.path.points
    driving = [0] + [stage.point for stage in item.sensitised.stages]
    for index in driving:
        point = points[index]
        measured = records[item.sensitised.nets[index]]
        rows.append({"pin": point.pin, "cell": point.cell, "edge": point.edge,
                     "sta_arrival": point.arrival * 1e-9, "arrival": measured["arrival"],
                     "sta_slew": point.slew * 1e-9, "slew": measured["slew"],
                     "sta_load": None if point.cap is None else point.cap * 1e-12,
                     "load": measured["load"]})
    return rows


def gate(compared, library_cells):
    """Misses of the path gate: paths out of the limit, designs whose paths are all false,
    written cells on no compared path."""
    problems = [miss_text(item) for item in misses(compared)]
    designs = sorted({item.design for item in compared})
    for design in designs:
        for transition in sorted({item.transition for item in compared
                                  if item.design == design}):
            own = [item for item in compared
                   if item.design == design and item.transition == transition]
            if all(item.false for item in own):
                problems.append(f"{design} at {transition:g} ns: all {len(own)} paths are "
                                "false; expected at least one sensitised path")
    covered = {cell for item in compared if not item.false for cell in item.cells()}
    missing = [cell for cell in library_cells if cell not in covered]
    if missing:
        problems.append("no compared path runs through "
                        + ", ".join(mapping.short_name(cell) for cell in missing))
    return problems


def worst_stage(item):
    """The driving pin whose own delay differs most from OpenSTA's, as (row, OpenSTA's stage
    delay, ngspice's), or None."""
    worst, found = -1.0, None
    for previous, row in zip(item.stages, item.stages[1:]):
        ours = row["arrival"] - previous["arrival"]
        theirs = row["sta_arrival"] - previous["sta_arrival"]
        if ours > 0 and abs(theirs - ours) / ours > worst:
            worst, found = abs(theirs - ours) / ours, (row, theirs, ours)
    return found


def stage_text(found):
    if found is None:
        return "no stage"
    row, theirs, ours = found
    return (f"{row['pin']} ({mapping.short_name(row['cell'])}), stage {theirs * PS:.2f} ps "
            f"against {ours * PS:.2f} ps")


def misses(compared):
    return [item for item in compared if not item.false and abs(item.error) > PATH_LIMIT]


def miss_text(item):
    return (f"{item.design} at {item.transition:g} ns, path {item.rank} {item.path.start} to "
            f"{item.path.end}: OpenSTA {item.sta_delay * PS:.2f} ps against ngspice "
            f"{item.slowest * PS:.2f} ps, {item.error * 100:+.2f} % (limit "
            f"{PATH_LIMIT * 100:g} %); largest stage error at {stage_text(worst_stage(item))}")


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def mapped_netlist(map_folder, design, library):
    """Mapped Verilog of a design, which twigs map must have made on this very library."""
    folder = Path(map_folder) / design
    verilog = folder / mapping.VERILOG_FILE
    used = folder / mapping.LIBRARY_FILE
    if not verilog.is_file() or not used.is_file():
        raise PathError(f"{folder}: no mapped netlist of {design}; run twigs map first")
    if used.read_text() != library.text:
        raise PathError(f"{folder}: {design} was mapped onto another library than "
                        f"{library.path.name} (run {library.run}); run twigs map again")
    return verilog


def checked(plan, path):
    def check(steps):
        try:
            read_run(steps, plan, path)
        except PathError as error:
            raise MeasureError(str(error)) from None
    return check


def study(job, liberty_path, designs, map_folder, work, transitions=RAMPS):
    """Every design timed by OpenSTA at each transition and its paths run in ngspice.
    Returns the compared paths, false ones included."""
    library = mapping.read_library(liberty_path)
    header = liberty.read_header(liberty_path)
    cells = {cell.kit_name: cell for cell in job.cells}
    absent = [name for name in library.cells if name not in cells]
    if absent:
        raise PathError(f"{liberty_path.name} holds {', '.join(absent)}, which this run "
                        "has no drawn netlist for")

    compared, rendered, plans, owners = [], [], [], []
    for design in designs:
        verilog = mapped_netlist(map_folder, design, library)
        netlist = read_verilog(verilog, cells)
        values = evaluate(netlist)
        for transition in transitions:
            timed = sta.time_design(liberty_path, verilog, netlist.top, transition,
                                    Path(work) / "sta" / design, count=PATH_COUNT)
            runs = {}
            for rank, path in enumerate(timed.paths, start=1):
                sensitised = sensitise(netlist, values, path)
                compared.append(Compared(design, transition, rank, sensitised))
                for row in sensitised.vectors:
                    key = (sensitised.start, path.points[0].edge, row)
                    nets, latest = runs.get(key, ((), 0.0))
                    nets += tuple(net for net in dict.fromkeys(sensitised.nets)
                                  if net not in nets)
                    runs[key] = (nets, max(latest, path.arrival))

            window = decks.timing(header, transition, [0.0])
            for (start, edge, row), (nets, latest) in runs.items():
                stop = (window["start"] + window["ramp"] + decks.SETTLE_BASE
                        + SETTLE_FACTOR * latest * header.time_unit)
                run = Run(start, edge, row, nets, stop)
                text, path, plan = render(job, header, design, netlist, values, run,
                                          transition, Path(work) / "decks")
                rendered.append((text, path))
                plans.append(plan)
                owners.append((design, transition, start, edge, row))

    # every deck in one pool run
    checks = [checked(plan, path) for plan, (_text, path) in zip(plans, rendered)]
    steps = job.run_decks(rendered, "timed paths", checks=checks) if rendered else []
    records = {owner: read_run(found, plan, path)
               for owner, found, plan, (_text, path) in zip(owners, steps, plans, rendered)}

    for item in compared:
        key = (item.design, item.transition, item.sensitised.start, item.path.points[0].edge)
        end = item.sensitised.nets[-1]
        for row in item.sensitised.vectors:
            item.delays[row] = records[key + (row,)][end]["arrival"]
        if item.delays:
            item.stages = stage_rows(item, records[key + (item.slowest_row,)])
    return compared


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def edges_text(path):
    return "".join("r" if point.edge == "rise" else "f" for point in path.points)


def percent(value):
    return f"{value * 100:+.2f}"


def page_text(run_id, library, compared, netlists):
    lines = [f"<!-- generated by twigs paths (twigs.paths) from run {run_id}; do not edit -->",
             "", "# Timed paths against ngspice", "",
             f"Library: `{library.path.name}`, run {library.run}. Paths: run {run_id}.", "",
             "OpenSTA times each mapped design of designs/ with the written library and no "
             "wires (sta/paths.tcl). Every input is driven by a straight ramp of the stated "
             "transition and every output is loaded by the input pin of one inv_1. Each of "
             f"the {PATH_COUNT} slowest paths is then run in ngspice on the drawn cells, once "
             "for every input vector that sensitises it: the start switches once, every other "
             "input is held, every net of the path switches in the sense that OpenSTA reports "
             "and every other input of a cell on the path stays steady. A path with no such "
             "vector is false and is not compared. OpenSTA's path delay is compared with the "
             f"slowest vector, and must lie within {PATH_LIMIT * 100:g} % of it.", "",
             "A vector lists the input bits in declaration order, with the start written r "
             "(rising) or f (falling). The edges column gives the sense at every pin of the "
             "path. The spread is the slowest vector's delay over the fastest one's, less 1. "
             "Vectors that switch the path only with a side input switching as well are "
             "counted under side but not run.", ""]

    designs = list(dict.fromkeys(item.design for item in compared))
    number = 0
    for design in designs:
        number += 1
        netlist = netlists[design]
        inputs = " ".join(label for label, _net in netlist.inputs)
        lines += [f"## {number} {design}", "",
                  f"Inputs in vector order: {inputs}.", ""]
        for transition in sorted({item.transition for item in compared
                                  if item.design == design}):
            own = [item for item in compared
                   if item.design == design and item.transition == transition]
            lines += [f"The next table gives the paths of {design} at an input transition of "
                      f"{transition:g} ns.", "",
                      "| # | start | end | edges | vectors | side | OpenSTA ps | ngspice ps "
                      "| error % | spread % | slowest vector |",
                      "|---:|---|---|---|---:|---:|---:|---:|---:|---:|---|"]
            for item in own:
                common = (f"| {item.rank} | {item.path.start} | {item.path.end} | "
                          f"{edges_text(item.path)} | {len(item.sensitised.vectors)} | "
                          f"{item.sensitised.side_switching} | {item.sta_delay * PS:.2f} | ")
                if item.false:
                    lines.append(common + "false | | | |")
                    continue
                vector = vector_label(netlist, item.slowest_row, item.sensitised.start,
                                      item.path.points[0].edge)
                lines.append(common + f"{item.slowest * PS:.2f} | {percent(item.error)} | "
                             f"{item.spread * 100:.2f} | {vector} |")
            worst = worst_path(own)
            if worst is not None:
                lines += ["", f"The stages of path {worst.rank}, the one with the largest "
                          f"error at {transition:g} ns, are given next at its slowest vector. "
                          "The load is the net's capacitance in OpenSTA and its charge over "
                          "the supply in ngspice.", ""] + stage_table(worst)
            lines.append("")

    # totals
    real = [item for item in compared if not item.false]
    false = [item for item in compared if item.false]
    worst = worst_path(compared)
    lines += [f"## {number + 1} Summary", "",
              f"{len(real)} paths were compared and {len(false)} were false. "
              + (f"The largest error is {percent(worst.error)} % on {worst.design} at "
                 f"{worst.transition:g} ns (path {worst.rank})." if worst else
                 "No path was compared."), "",
              "The next table gives the largest error of each design at each transition.", "",
              "| design | transition ns | compared | false | largest error % | path |",
              "|---|---:|---:|---:|---:|---:|"]
    for design in designs:
        for transition in sorted({item.transition for item in compared
                                  if item.design == design}):
            own = [item for item in compared
                   if item.design == design and item.transition == transition]
            chosen = worst_path(own)
            lines.append(f"| {design} | {transition:g} | {sum(not item.false for item in own)} "
                         f"| {sum(item.false for item in own)} | "
                         + (f"{percent(chosen.error)} | {chosen.rank} |" if chosen else "| |"))
    missed = misses(compared)
    if missed:
        lines += ["", f"{len(missed)} paths miss the limit of {PATH_LIMIT * 100:g} %:", ""]
        lines += [f"- {miss_text(item)}" for item in missed]
    return "\n".join(lines) + "\n"


def stage_table(item):
    lines = ["| pin | cell | edge | arrival ps (OpenSTA, ngspice) | slew ps (OpenSTA, ngspice) "
             "| load fF (OpenSTA, ngspice) |", "|---|---|---|---|---|---|"]
    for row in item.stages:
        cell = "input" if row["cell"] == "in" else mapping.short_name(row["cell"])
        sta_load = "" if row["sta_load"] is None else f"{row['sta_load'] * FF:.3f}"
        lines.append(f"| {row['pin']} | {cell} | {row['edge']} | "
                     f"{row['sta_arrival'] * PS:.2f}, {row['arrival'] * PS:.2f} | "
                     f"{row['sta_slew'] * PS:.2f}, {row['slew'] * PS:.2f} | "
                     f"{sta_load}, {row['load'] * FF:.3f} |")
    return lines


def stages_text(run_id, compared):
    lines = [f"<!-- generated by twigs paths (twigs.paths) from run {run_id}; do not edit -->",
             "", "# Stages of every compared path", ""]
    for item in compared:
        if item.false:
            continue
        lines += [f"## {item.design} at {item.transition:g} ns, path {item.rank}", "",
                  f"{item.path.start} to {item.path.end}, OpenSTA {item.sta_delay * PS:.2f} ps, "
                  f"ngspice {item.slowest * PS:.2f} ps, {percent(item.error)} %.", ""]
        lines += stage_table(item) + [""]
    return "\n".join(lines) + "\n"


def record_of(run_id, compared):
    return {"run": run_id, "limit": PATH_LIMIT, "paths": [
        {"design": item.design, "transition": item.transition, "rank": item.rank,
         "start": item.path.start, "end": item.path.end, "edges": edges_text(item.path),
         "sta_ps": item.sta_delay * PS, "vectors": len(item.sensitised.vectors),
         "side_switching": item.sensitised.side_switching,
         "ngspice_ps": None if item.false else item.slowest * PS,
         "error": None if item.false else item.error,
         "spread": None if item.false else item.spread} for item in compared]}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def run(corner_name, designs=None, jobs=None, max_runs=None, build=None, cache=None,
        transitions=RAMPS):
    """The path study of the drawn view's written library. Writes the pages, then raises
    where the gate misses. Returns (run id, page, compared)."""
    build = flow.build_root(build)
    designs = designs or [design.stem for design in mapping.default_designs()]
    liberty_path = mapping.default_liberty(build, corner_name, "drawn")
    library = mapping.read_library(liberty_path)
    held = [mapping.short_name(cell) for cell in library.cells]
    if LOAD_CELL not in held:
        raise PathError(f"{liberty_path.name} holds no {LOAD_CELL}, whose input pin loads "
                        "every output")
    job = flow.Job(corner_name, held, jobs, max_runs, build=build, cache=cache, view="drawn")
    work = build / "paths" / corner_name
    map_folder = build / "map" / corner_name / "drawn"
    compared = study(job, liberty_path, designs, map_folder, work, transitions)
    run_id = flow.run_identifier(job, liberty_path)

    cells = {cell.kit_name: cell for cell in job.cells}
    netlists = {design: read_verilog(mapped_netlist(map_folder, design, library), cells)
                for design in designs}
    folder = flow.report_folder(build, corner_name, "drawn")
    page = folder / "paths.md"
    write_atomic(page, page_text(run_id, library, compared, netlists))
    write_atomic(folder / "paths_stages.md", stages_text(run_id, compared))
    write_atomic(folder / "paths.json", json.dumps(record_of(run_id, compared), indent=1))

    problems = gate(compared, library.cells)
    if problems:
        raise PathError(f"path gate missed (report in {page}):\n  " + "\n  ".join(problems))
    return run_id, page, compared


def add_parser(commands):
    command = commands.add_parser(
        "paths", help="time the mapped designs with OpenSTA and run their paths in ngspice",
        description="Times every mapped design with OpenSTA on the drawn view's written "
                    f"library at input transitions of {' and '.join(f'{t:g}' for t in RAMPS)} "
                    f"ns, runs each of the {PATH_COUNT} slowest paths in ngspice on the drawn "
                    "cells for every vector that sensitises it, and fails where OpenSTA lies "
                    f"more than {PATH_LIMIT * 100:g} % from the slowest vector. Needs twigs run "
                    "and twigs map first. Writes BUILD/report/CORNER/paths.md.")
    command.add_argument("designs", nargs="*",
                         help="design names under designs/ (default: all of them)")
    command.add_argument("--corner", default="tt",
                         help="corner of the library (default: %(default)s)")
    command.add_argument("--jobs", type=int, default=None,
                         help="parallel ngspice runs (default: the cores this process may use)")
    command.add_argument("--max-runs", type=int, default=None,
                         help="fail before more fresh ngspice runs than this")
    command.add_argument("--build", default=None,
                         help="build folder (default: TWIGS_BUILD, else build/ in the checkout)")
    return command


def command(args):
    run_id, page, compared = run(args.corner, args.designs or None, args.jobs, args.max_runs,
                                 args.build)
    for design in dict.fromkeys(item.design for item in compared):
        for transition in RAMPS:
            own = [item for item in compared
                   if item.design == design and item.transition == transition]
            worst = worst_path(own)
            false = sum(item.false for item in own)
            text = (f"worst {percent(worst.error)} % (path {worst.rank})" if worst
                    else "no compared path")
            print(f"{design} at {transition:g} ns: {len(own) - false} compared, {false} false, "
                  f"{text}")
    print(f"paths {run_id}: report in {page}")
    return 0
