# ----------------------------------------------------------------------------
# decks.py: sweep points and rendered ngspice decks
# ----------------------------------------------------------------------------

import itertools
import math
import numbers
import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .pool import IncludeWalk, PoolError

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "decks"

# simulation settings
# ngspice's default chgtol of 1e-14 C is larger than the few femtocoulombs on a
# cell's nodes, so its truncation-error check let steps grow across fast edges. At
# 1e-18 C, with trtol at 1, the check follows every edge, and the step ceiling
# bounds the flat parts of the run.
OPTIONS = "reltol=1e-4 abstol=1e-14 vntol=1e-7 trtol=1 chgtol=1e-18"
LEAD = 20e-12                 # flat input before the edge
SETTLE_BASE = 0.2e-9          # settling time added to every edge
SETTLE_PER_FARAD = 60e-12 / 1e-15
SETTLE_TOLERANCE = 0.01       # of VDD, output level at the end of each edge

# time step of the C_in and mismatch decks, a share of the input ramp
# The ceiling is 3 ps because measurements interpolate linearly between time points.
# On the layout view of buf_1 at zero load, a 20 ps ceiling put the 30 ps output edge
# 0.16 ps off (0.08 of the bound) at 0.64 ns, and 4 ps still 0.06 of it.
STEP_SHARE = 1 / 8            # largest time step, as a share of the input ramp
STEP_FLOOR = 0.2e-12
STEP_CEILING = 3e-12

# time step of the arc decks, which follows each load step's output edges
# The expected faster output transition of a load step is the one measured at the
# step before, or the load's own floor where that is larger, so a deck's loads must
# rise. The floor is the load times EDGE_PER_FARAD, a quarter of the 4.2 ps/fF that
# inv_1 falling gave in a probe of inv_1 and nand2_1, and at light load the ramp
# itself up to EDGE_LIGHT, as the ramp rule above had it.
EDGE_SHARE = 1 / 10           # largest time step, as a share of the expected transition
EDGE_FLOOR = 0.2e-12
EDGE_CEILING = 200e-12
EDGE_LIGHT = 24e-12           # s, expected transition at zero load, at most
EDGE_PER_FARAD = 1e-12 / 1e-15
RAMP_PIECE = 25e-12           # s, longest collinear piece of each input ramp
REACH_SHORT = 1e-6            # relative; a transient ending this much early is run again
OVERSHOOT_FLOOR = 1e-6        # V; numerical noise on the rail is not an overshoot
CIN_COPIES = 4
CIN_LOAD = CIN_COPIES * 5e-15 # F, window of the C_in deck, four pins of up to 5 fF
NAME_DIGITS = 10              # hex digits of the content digest in a deck's file name


class DeckError(Exception):
    pass


_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                  undefined=jinja2.StrictUndefined, trim_blocks=True,
                                  lstrip_blocks=True, keep_trailing_newline=True)


def template(name):
    return _environment.get_template(name)


# ----------------------------------------------------------------------------
# Deck paths
# ----------------------------------------------------------------------------

_walk = IncludeWalk()


def stage_folder(label):
    """Folder of a stage's decks, named after its pool label (effort grid: effort_grid)."""
    slug = re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")
    if not slug:
        raise DeckError(f"stage label {label!r} gives no folder name")
    return slug


def deck_path(folder, cell, readable, text):
    """FOLDER/CELL/READABLE_DIGEST.sp, the digest taken from the deck's content.

    The digest is taken as the cache key takes it, with every included file replaced by
    the digest of its content, so a deck keeps its name when the build folder moves.
    Two decks share a path only where their content is the same.
    """
    try:
        digest = _walk.text(text)[0]
    except PoolError as error:
        raise DeckError(f"{cell.name} {readable}: {error}") from None
    return Path(folder) / cell.name / f"{readable}_{digest[:NAME_DIGITS]}.sp"


# ----------------------------------------------------------------------------
# Cell wiring
# ----------------------------------------------------------------------------

def subckt_ports(netlist_text, name):
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise DeckError(f"subcircuit {name} not found in the drawn netlist")


def wiring(kit, cell, ports, switching, sides, output="out", load_pin=None, input="in"):
    """Nodes of the subcircuit ports for one instance."""
    supplies = kit.supplies
    nodes = {supplies["power"]: "vpwr", supplies["nwell"]: "vpwr",
             supplies["ground"]: "vgnd", supplies["pwell"]: "vgnd",
             cell.output: output}
    if switching is not None:
        nodes[switching] = input
    if load_pin is not None:
        nodes[load_pin] = "out"
    for index, (pin, _level) in enumerate(sides, start=1):
        nodes[pin] = f"side{index}"
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise DeckError(f"{cell.kit_name}: ports {', '.join(missing)} have no connection")
    return " ".join(nodes[port] for port in ports)


def time_step(ramp):
    """Largest time step of a deck with this input ramp, in seconds."""
    return min(max(ramp * STEP_SHARE, STEP_FLOOR), STEP_CEILING)


def timing(header, transition, loads, step=None, depth=1):
    """Ramp, time step and the window of every load step of one deck, in seconds.

    A window runs from the start of the input ramp to the end of the settling time
    of its own load. step replaces the time step of the rule. depth is the most devices
    in series from the output to a rail (series_depth): the settling time grows with
    it, because a stack of n devices of one width drives about 1/n of one.
    """
    if isinstance(depth, bool) or not isinstance(depth, int) or depth < 1:
        raise DeckError(f"series depth {depth!r} is not a whole number of 1 or more")
    span = header.slew_upper - header.slew_lower
    ramp = transition * header.time_unit * header.slew_derate_from_library / span
    if not (math.isfinite(ramp) and ramp > 0):
        raise DeckError(f"input transition {transition!r} ns gives no ramp")
    tmax = time_step(ramp) if step is None else step
    if not (isinstance(tmax, numbers.Real) and math.isfinite(tmax) and tmax > 0):
        raise DeckError(f"time step {tmax!r} s is not a positive number")
    loads = list(loads)
    if not loads or not all(isinstance(load, numbers.Real) and math.isfinite(load)
                            and load >= 0 for load in loads):
        raise DeckError(f"loads {loads!r} must be one or more capacitances of 0 F or more")
    windows = [2 * ramp + depth * (SETTLE_BASE + SETTLE_PER_FARAD * load) for load in loads]
    return {"ramp": ramp, "start": LEAD, "windows": windows,
            "stops": [LEAD + window for window in windows],
            "tmax": tmax, "tstep": tmax, "slew_span": span}


def step_scale(scale):
    if isinstance(scale, bool) or not isinstance(scale, numbers.Real) \
            or not (math.isfinite(scale) and 0 < scale <= 1):
        raise DeckError(f"time-step scale {scale!r} is not a number in (0, 1]")
    return float(scale)


def expected_floor(ramp, load):
    """Least output transition expected at a load in s, before any step has run."""
    return max(min(ramp, EDGE_LIGHT), EDGE_PER_FARAD * load)


def ramp_points(start, ramp, low, high):
    """PWL corners of a straight ramp from low to high, in collinear pieces of at most
    RAMP_PIECE."""
    pieces = math.ceil(ramp / RAMP_PIECE - 1e-9)
    points = [(start, low)]
    points += [(start + ramp * piece / pieces, low + (high - low) * piece / pieces)
               for piece in range(1, pieces + 1)]
    return " ".join(f"{time:.9g} {level:.9g}" for time, level in points)


def fmt(value):
    return f"{value:.6g}"


# ----------------------------------------------------------------------------
# Arc decks
# ----------------------------------------------------------------------------

@dataclass
class ArcDeck:
    cell: object
    arc: object
    side: int
    transition: float              # ns
    loads: list                    # F
    text: str
    plan: dict
    path: Path = field(default=None)


def side_label(side):
    return "&".join(("" if level else "!") + pin for pin, level in side) or "none"


def edge_lines(number, input_rises, negative, header, vdd):
    """Measurement settings of one output edge: delay, slew, extreme and overshoot."""
    output_falls = input_rises == negative
    rail = vdd if output_falls else 0.0
    direction = "FALL" if output_falls else "RISE"
    lower, upper = fmt(header.slew_lower * vdd), fmt(header.slew_upper * vdd)
    threshold = fmt(header.delay_threshold * vdd)
    return {
        "n": number, "edge": direction.lower(), "rail": rail,
        "in_dir": "RISE" if input_rises else "FALL", "in_thr": threshold,
        "out_dir": direction, "out_thr": threshold,
        "slew_a": upper if output_falls else lower, "slew_b": lower if output_falls else upper,
        "extreme": "MAX" if output_falls else "MIN",
        "over": f"m_x{number} - {fmt(vdd)}" if output_falls else f"-m_x{number}",
        "level": fmt(rail), "back": direction}


def threshold_lines(kit, netlist, kit_name, instances, shifts):
    """Control lines that move the threshold magnitude of every FET of each instance.

    shifts maps the kit's device kinds (nfet, pfet) to a shift in V; a positive shift
    raises the magnitude, so it slows the device. Each device keeps its own nominal
    value and the shift is added to it.
    """
    from .cells import CellError, read_layout_subckt

    shifts = dict(shifts or {})
    if not shifts:
        return []
    unknown = sorted(set(shifts) - {"nfet", "pfet"})
    if unknown:
        raise DeckError(f"threshold shifts of {', '.join(unknown)}; only nfet and pfet shift")
    for kind, shift in shifts.items():
        if isinstance(shift, bool) or not isinstance(shift, numbers.Real) \
                or not math.isfinite(shift):
            raise DeckError(f"threshold shift of the {kind} devices {shift!r} V is not a number")
    try:
        devices = read_layout_subckt(netlist, kit_name).devices
    except CellError as error:
        raise DeckError(f"threshold shift of {kit_name}: {error}") from None
    kinds = {getattr(kit, kind): kind for kind in ("nfet", "pfet")}
    threshold = kit.threshold
    lines = []
    for instance in instances:
        for device in devices:
            kind = kinds.get(device.model)
            if kind is None:
                raise DeckError(f"{kit_name}: device {device.name} is a {device.model}, "
                                f"neither the kit's nfet nor its pfet")
            if not shifts.get(kind):
                continue
            path = threshold["device"].format(instance=f"{instance}.{device.name}".lower(),
                                              model=device.model.lower())
            name = f"nominal_{instance}_{device.name}".lower()
            shift = threshold["sign"][kind] * shifts[kind]
            lines += [f"let {name} = @{path}[{threshold['parameter']}]",
                      f"alter @{path}[{threshold['parameter']}] = {name} + ({fmt(shift)})"]
    return lines


def output_depth(kit, cell, netlist):
    """series_depth of a cell's netlist text, from its output to the power or ground rail."""
    from .cells import CellError, read_layout_subckt, series_depth

    try:
        subckt = read_layout_subckt(netlist, cell.kit_name)
        return series_depth(subckt, cell.output,
                            (kit.supplies["power"], kit.supplies["ground"]))
    except CellError as error:
        raise DeckError(f"{cell.kit_name}: {error}") from None


def render_arc(kit, corner, header, cell, arc, side_index, transition, loads, subset, folder,
               netlist=None, step=None, shifts=None, scale=1.0, stop_at=None):
    """One arc deck at one input transition, its load stepped.

    step fixes the largest time step of every load step; otherwise it follows each load
    step's expected output edges, times scale (a study's reference run takes 0.1).
    stop_at, a transition in s, ends the deck after the load step whose slower output
    edge reaches it, as a load-range probe needs no heavier load.
    """
    netlist = netlist if netlist is not None else cell.netlist_path.read_text()
    ports = subckt_ports(netlist, cell.kit_name)
    shift_lines = threshold_lines(kit, netlist, cell.kit_name, ("xdut1", "xdut2"), shifts)
    side = arc.sides[side_index]
    window = timing(header, transition, loads, None, output_depth(kit, cell, netlist))
    vdd = corner.vdd
    negative = arc.sense == "negative_unate"
    scale = step_scale(scale)
    if any(later < earlier for earlier, later in zip(loads, loads[1:])):
        raise DeckError(f"{cell.kit_name} {arc.name}: loads {list(loads)} must not fall, "
                        "because each load step's time step follows the one before it")
    if stop_at is not None and not (isinstance(stop_at, numbers.Real)
                                    and math.isfinite(stop_at) and stop_at > 0):
        raise DeckError(f"stop transition {stop_at!r} s is not a positive time")
    if step is not None:
        floor = ceiling = first = step
        least = [step / EDGE_SHARE for _load in window["windows"]]
    else:
        floor, ceiling = EDGE_FLOOR * scale, EDGE_CEILING * scale
        first = time_step(window["ramp"]) * scale
        least = [expected_floor(window["ramp"], load) for load in loads]

    # edge 1: input rises; edge 2: input falls
    edges = [edge_lines(1, True, negative, header, vdd),
             edge_lines(2, False, negative, header, vdd)]
    steps = [{"load": fmt(load), "stop": fmt(stop), "least": fmt(floor_value),
              "reach": f"{float(fmt(stop)) * (1 - REACH_SHORT):.9g}"}
             for load, stop, floor_value in zip(loads, window["stops"], least)]
    text = template("arc.sp").render(
        cell=cell, arc=arc, side_label=side_label(side), transition=transition, corner=corner,
        subset=str(subset), netlist=netlist.strip(), options=OPTIONS, sides=side,
        ports=[wiring(kit, cell, ports, arc.pin, side, output=f"out{edge['n']}",
                      input=f"in{edge['n']}") for edge in edges],
        start=window["start"], steps=steps, edges=edges,
        rising=ramp_points(window["start"], window["ramp"], 0.0, vdd),
        falling=ramp_points(window["start"], window["ramp"], vdd, 0.0),
        step_share=fmt(EDGE_SHARE * scale), step_floor=fmt(floor), step_ceiling=fmt(ceiling),
        first_step=fmt(first),
        stop_at=None if stop_at is None else fmt(stop_at * header.slew_derate_from_library),
        overshoot_floor=fmt(OVERSHOOT_FLOOR), shift_lines=shift_lines)
    plan = {
        "vdd": vdd, "derate": header.slew_derate_from_library,
        "settle_tolerance": SETTLE_TOLERANCE, "overshoot_floor": OVERSHOOT_FLOOR,
        "windows": window["windows"], "stop_at": stop_at, "time_steps": True,
        "edges": {edge["n"]: {"edge": edge["edge"], "rail": edge["rail"],
                              "start": window["start"]} for edge in edges}}
    readable = f"{arc.file_name}_side{side_index}_s{transition:.4f}"
    if shift_lines:
        readable += "".join(f"_{kind}{shifts[kind] * 1e3:+.1f}mV"
                            for kind in ("nfet", "pfet") if shifts.get(kind))
    return ArcDeck(cell, arc, side_index, transition, list(loads), text, plan,
                   deck_path(folder, cell, readable, text))


# ----------------------------------------------------------------------------
# Input capacitance and leakage decks
# ----------------------------------------------------------------------------

def render_cin(kit, corner, header, cell, arc, transition, subset, folder, step=None,
               side_index=0):
    netlist = cell.netlist_path.read_text()
    ports = subckt_ports(netlist, cell.kit_name)
    side = arc.sides[side_index]
    window = timing(header, transition, [CIN_LOAD], step)
    t_rise = window["start"]
    t_fall = t_rise + window["windows"][0]
    tstop = t_fall + window["windows"][0]
    load_ports = [wiring(kit, cell, ports, None, side, output=f"dummy{copy}", load_pin=arc.pin)
                  for copy in range(CIN_COPIES)]
    text = template("cin.sp").render(
        cell=cell, pin=arc.pin, transition=transition, corner=corner, subset=str(subset),
        netlist=netlist.strip(), options=OPTIONS, sides=side,
        ports=wiring(kit, cell, ports, arc.pin, side), load_ports=load_ports,
        t_rise=t_rise, t_fall=t_fall, ramp=window["ramp"],
        tstep=fmt(window["tstep"]), tstop=fmt(tstop), tmax=fmt(window["tmax"]),
        t_end=fmt(tstop - window["tmax"]))
    state = (arc.pin if not arc.when and len(arc.sides) == 1
             else f"{arc.file_name}_side{side_index}")
    return text, deck_path(folder, cell, f"cin_{state}_s{transition:.4f}", text)


def input_states(cell):
    states = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        label = "&".join(("" if level else "!") + pin for pin, level in zip(cell.inputs, levels))
        high = cell.logic(dict(zip(cell.inputs, levels)))
        states.append({"levels": levels, "label": label, "high": high})
    return states


def render_leakage(kit, corner, cell, subset, folder, gmin):
    netlist = cell.netlist_path.read_text()
    ports = subckt_ports(netlist, cell.kit_name)
    supplies = kit.supplies
    nodes = {supplies["power"]: "vpwr", supplies["nwell"]: "vpwr",
             supplies["ground"]: "vgnd", supplies["pwell"]: "vgnd", cell.output: "out"}
    for index, pin in enumerate(cell.inputs, start=1):
        nodes[pin] = f"pin{index}"
    states = input_states(cell)
    text = template("leakage.sp").render(
        cell=cell, corner=corner, subset=str(subset), netlist=netlist.strip(), options=OPTIONS,
        gmin=fmt(gmin), ports=" ".join(nodes[port] for port in ports), states=states)
    return text, deck_path(folder, cell, f"leakage_gmin{fmt(gmin)}", text), states
