# ----------------------------------------------------------------------------
# decks.py: sweep points and rendered ngspice decks
# ----------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "decks"

# simulation settings
OPTIONS = "reltol=1e-4 abstol=1e-14 vntol=1e-7"
LEAD = 20e-12                 # flat input before the first edge
SETTLE_BASE = 0.2e-9          # settling time added to every edge
SETTLE_PER_FARAD = 60e-12 / 1e-15
SETTLE_TOLERANCE = 0.01       # of VDD, output level at the end of each edge
STEP_SHARE = 1 / 40           # largest time step, as a share of the input ramp
STEP_FLOOR = 0.2e-12
STEP_CEILING = 20e-12
OVERSHOOT_FLOOR = 1e-6        # V; numerical noise on the rail is not an overshoot
CIN_COPIES = 4


class DeckError(Exception):
    pass


_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                  undefined=jinja2.StrictUndefined, trim_blocks=True,
                                  lstrip_blocks=True, keep_trailing_newline=True)


def template(name):
    return _environment.get_template(name)


# ----------------------------------------------------------------------------
# Cell wiring
# ----------------------------------------------------------------------------

def subckt_ports(netlist_text, name):
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise DeckError(f"subcircuit {name} not found in the drawn netlist")


def wiring(kit, cell, ports, switching, sides, output="out", load_pin=None):
    """Nodes of the subcircuit ports for one instance."""
    supplies = kit.supplies
    nodes = {supplies["power"]: "vpwr", supplies["nwell"]: "vpwr",
             supplies["ground"]: "vgnd", supplies["pwell"]: "vgnd",
             cell.output: output}
    if switching is not None:
        nodes[switching] = "in"
    if load_pin is not None:
        nodes[load_pin] = "out"
    for index, (pin, _level) in enumerate(sides, start=1):
        nodes[pin] = f"side{index}"
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise DeckError(f"{cell.kit_name}: ports {', '.join(missing)} have no connection")
    return " ".join(nodes[port] for port in ports)


def timing(header, transition, loads):
    """Ramp, edge times, window and time step of one deck, in seconds."""
    span = header.slew_upper - header.slew_lower
    ramp = transition * header.time_unit * header.slew_derate_from_library / span
    settle = SETTLE_BASE + ramp + SETTLE_PER_FARAD * max(loads)
    t_rise = LEAD
    t_fall = t_rise + ramp + settle
    tstop = t_fall + ramp + settle
    tmax = min(max(ramp * STEP_SHARE, STEP_FLOOR), STEP_CEILING)
    return {"ramp": ramp, "t_rise": t_rise, "t_fall": t_fall, "tstop": tstop,
            "tmax": tmax, "tstep": tmax, "window": ramp + settle, "slew_span": span}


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


def overshoot_edge(number, start, rail):
    """Control lines of one edge's overshoot: beyond the starting rail, and back through it."""
    beyond = f"m_x{number} - {fmt(rail)}" if rail > 0 else f"-m_x{number}"
    return {"n": number, "t0": start, "rail": fmt(rail), "over": beyond,
            "back": "FALL" if rail > 0 else "RISE"}


def side_label(side):
    return "&".join(("" if level else "!") + pin for pin, level in side) or "none"


def render_arc(kit, corner, header, cell, arc, side_index, transition, loads, subset, folder,
               netlist=None):
    netlist = netlist if netlist is not None else cell.netlist_path.read_text()
    ports = subckt_ports(netlist, cell.kit_name)
    side = arc.sides[side_index]
    window = timing(header, transition, loads)
    vdd = corner.vdd
    negative = arc.sense == "negative_unate"
    out_start1 = vdd if negative else 0.0
    lower, upper = header.slew_lower * vdd, header.slew_upper * vdd
    # edge 1: input rises; edge 2: input falls
    out_dir1 = "FALL" if negative else "RISE"
    out_dir2 = "RISE" if negative else "FALL"
    slews = {"FALL": (upper, lower), "RISE": (lower, upper)}
    values = dict(
        cell=cell, arc=arc, side_label=side_label(side), transition=transition, corner=corner,
        subset=str(subset), netlist=netlist.strip(), options=OPTIONS,
        start=0, stop=vdd, sides=side, ports=wiring(kit, cell, ports, arc.pin, side),
        loads=[fmt(load) for load in loads],
        t_rise=window["t_rise"], t_fall=window["t_fall"], ramp=window["ramp"],
        tstep=fmt(window["tstep"]), tstop=fmt(window["tstop"]), tmax=fmt(window["tmax"]),
        t_end=fmt(window["tstop"] - window["tmax"]),
        in_thr1=fmt(header.delay_threshold * vdd), in_dir1="RISE",
        in_thr2=fmt(header.delay_threshold * vdd), in_dir2="FALL",
        out_thr1=fmt(header.delay_threshold * vdd), out_thr2=fmt(header.delay_threshold * vdd),
        out_dir1=out_dir1, out_dir2=out_dir2,
        slew_a1=fmt(slews[out_dir1][0]), slew_b1=fmt(slews[out_dir1][1]),
        slew_a2=fmt(slews[out_dir2][0]), slew_b2=fmt(slews[out_dir2][1]),
        ext1="MAX" if negative else "MIN", ext2="MIN" if negative else "MAX",
        edges=[overshoot_edge(1, window["t_rise"], out_start1),
               overshoot_edge(2, window["t_fall"], vdd - out_start1)],
        overshoot_floor=fmt(OVERSHOOT_FLOOR))
    text = template("arc.sp").render(**values)
    edges = {1: "fall" if negative else "rise", 2: "rise" if negative else "fall"}
    plan = {
        "vdd": vdd, "derate": header.slew_derate_from_library,
        "settle_tolerance": SETTLE_TOLERANCE, "overshoot_floor": OVERSHOOT_FLOOR,
        "edges": {
            1: {"edge": edges[1], "rail": out_start1, "start": window["t_rise"],
                "window": window["window"]},
            2: {"edge": edges[2], "rail": vdd - out_start1, "start": window["t_fall"],
                "window": window["window"]}}}
    name = f"{arc.name}_side{side_index}_s{transition:.4f}.sp"
    return ArcDeck(cell, arc, side_index, transition, list(loads), text, plan,
                   Path(folder) / cell.name / name)


# ----------------------------------------------------------------------------
# Input capacitance and leakage decks
# ----------------------------------------------------------------------------

def render_cin(kit, corner, header, cell, arc, transition, subset, folder):
    netlist = cell.netlist_path.read_text()
    ports = subckt_ports(netlist, cell.kit_name)
    side = arc.sides[0]
    window = timing(header, transition, [20e-15])
    load_ports = [wiring(kit, cell, ports, None, side, output=f"dummy{copy}", load_pin=arc.pin)
                  for copy in range(CIN_COPIES)]
    text = template("cin.sp").render(
        cell=cell, pin=arc.pin, transition=transition, corner=corner, subset=str(subset),
        netlist=netlist.strip(), options=OPTIONS, sides=side,
        ports=wiring(kit, cell, ports, arc.pin, side), load_ports=load_ports,
        t_rise=window["t_rise"], t_fall=window["t_fall"], ramp=window["ramp"],
        tstep=fmt(window["tstep"]), tstop=fmt(window["tstop"]), tmax=fmt(window["tmax"]),
        t_end=fmt(window["tstop"] - window["tmax"]))
    return text, Path(folder) / cell.name / f"cin_{arc.pin}.sp"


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
    return text, Path(folder) / cell.name / f"leakage_gmin{fmt(gmin)}.sp", states
