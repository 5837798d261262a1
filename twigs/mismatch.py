# ----------------------------------------------------------------------------
# mismatch.py: delay against overshoot under threshold mismatch
# ----------------------------------------------------------------------------

import hashlib
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, kit as kitmod
from .cells import CellError, read_layout_subckt
from .files import write_atomic
from .measure import MeasureError, arc_edges, parse_steps
from .pool import Deck

CELL = "inv_1"
SAMPLES = 100
RESAMPLE_SEED = 1
REPLAY_TOLERANCE = 1e-4         # relative, every replayed delay against its Monte Carlo run
TRANSITION_TOLERANCE = 0.05     # measured input transition against the condition's label
SETS = ("Monte Carlo", "replay", "resampled")
EDGES = ("fall", "rise")        # output edges: the input rises first, then falls

# one line for each device and sample, devices numbered as the deck lists them
DELVTO = re.compile(r"^delvto_d(?P<device>\d+)_s(?P<sample>\d+) = (?P<value>\S+)\s*$")


class MismatchError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    fanout: int
    transition: float               # ns
    vdd: float                      # V

    @property
    def label(self):
        return f"FO{self.fanout} {self.transition:g} ns {self.vdd:.2f} V"

    @property
    def slug(self):
        return f"fo{self.fanout}_s{self.transition:.2f}_v{self.vdd:.2f}"


# conditions of the study: fan-out, input transition and supply sets around FO4
CI_CONDITION = Condition(4, 0.01, 1.80)
CONDITIONS = (Condition(1, 0.01, 1.80), Condition(4, 0.01, 1.80), Condition(8, 0.01, 1.80),
              Condition(12, 0.01, 1.80), Condition(4, 0.05, 1.80), Condition(4, 0.10, 1.80),
              Condition(4, 0.01, 1.60), Condition(4, 0.01, 1.95))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def device_paths(kit, netlist, kit_name, instances):
    """Threshold parameter paths of every FET of each instance, as the kit names them."""
    try:
        devices = read_layout_subckt(netlist, kit_name).devices
    except CellError as error:
        raise MismatchError(f"devices of {kit_name}: {error}") from None
    paths = []
    for instance in instances:
        for device in devices:
            paths.append(kit.threshold["device"].format(
                instance=f"{instance}.{device.name}".lower(), model=device.model.lower()))
    return paths


def render(job, cell, condition, subset, label, folder, seed=None, samples=None):
    """One deck of a condition: a Monte Carlo run with its seed, or the nominal deck with
    each sample's threshold shifts applied in turn. Returns (text, path, plan, devices)."""
    netlist = cell.netlist_path.read_text()
    ports = decks.subckt_ports(netlist, cell.kit_name)
    supplies = job.kit.supplies

    def wiring(switching, output):
        nodes = {supplies["power"]: "vpwr", supplies["nwell"]: "vpwr",
                 supplies["ground"]: "vgnd", supplies["pwell"]: "vgnd",
                 cell.inputs[0]: switching, cell.output: output}
        return " ".join(nodes[port] for port in ports)

    instances = ["xdut"] + [f"xload{index}" for index in range(1, condition.fanout + 1)]
    devices = device_paths(job.kit, netlist, cell.kit_name, instances)
    header = job.header
    window = decks.timing(header, condition.transition, [condition.fanout * job.cin])
    ramp, span = window["ramp"], window["windows"][0]
    start = window["start"]
    second, stop = start + span, start + 2 * span
    vdd = condition.vdd
    text = decks.template("mismatch.sp").render(
        cell=cell, corner=job.corner, fanout=condition.fanout, transition=condition.transition,
        vdd=vdd, label=label, subset=str(subset), netlist=netlist.strip(),
        options=decks.OPTIONS, seed=seed, start=start, ramp=ramp, second=second, stop=stop,
        ports=wiring("in", "out"),
        loads=[wiring("out", f"fanout{index}") for index in range(1, condition.fanout + 1)],
        samples=samples if samples is not None else [()],
        tstep=decks.fmt(window["tstep"]), tmax=decks.fmt(window["tmax"]),
        first_end=decks.fmt(second - window["tmax"]), last_end=decks.fmt(stop - window["tmax"]),
        lower=decks.fmt(header.slew_lower * vdd), upper=decks.fmt(header.slew_upper * vdd),
        threshold=decks.fmt(header.delay_threshold * vdd),
        overshoot_floor=decks.fmt(decks.OVERSHOOT_FLOOR), devices=devices)
    count = 1 if samples is None else len(samples)
    plan = {"vdd": vdd, "derate": header.slew_derate_from_library,
            "settle_tolerance": decks.SETTLE_TOLERANCE,
            "overshoot_floor": decks.OVERSHOOT_FLOOR, "windows": [span] * count,
            "edges": {1: {"edge": "fall", "rail": vdd, "start": start},
                      2: {"edge": "rise", "rail": 0.0, "start": second}}}
    readable = f"{condition.slug}_{label.replace(' ', '_')}"
    return text, decks.deck_path(folder, cell, readable, text), plan, devices


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def check_input(measured, label, source):
    """The measured input transition in ns, within TRANSITION_TOLERANCE of its label."""
    if measured is None or not math.isfinite(measured) or measured <= 0:
        raise MeasureError(f"{source}: input transition {measured!r} is not a positive time")
    if abs(measured - label) > TRANSITION_TOLERANCE * label:
        raise MeasureError(f"{source}: input transition {measured:.4g} ns is "
                           f"{(measured - label) / label:+.1%} from its label {label:g} ns, "
                           f"more than {TRANSITION_TOLERANCE:.0%}")
    return measured


def delvto_values(output, devices, count, source):
    """Threshold shift of every device in every sample, as a list of {path: V}."""
    found = [dict() for _ in range(count)]
    for line in output.splitlines():
        match = DELVTO.match(line.strip())
        if not match:
            continue
        sample, device = int(match.group("sample")), int(match.group("device"))
        if sample >= count or device >= len(devices):
            raise MeasureError(f"{source}: delvto of device {device} in sample {sample}, "
                               f"beyond the {len(devices)} devices and {count} samples run")
        try:
            value = float(match.group("value"))
        except ValueError:
            raise MeasureError(f"{source}: unparsed delvto in line '{line.strip()}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: non-finite delvto in line '{line.strip()}'")
        found[sample][devices[device]] = value
    for sample, values in enumerate(found):
        missing = [path for path in devices if path not in values]
        if missing:
            raise MeasureError(f"{source}: sample {sample} prints no delvto of "
                               f"{', '.join(missing)}")
    return found


def samples_of(output, plan, devices, condition, source):
    """Every sample of one deck: both output edges, the input transitions and delvto."""
    steps = parse_steps(output, source)
    records = arc_edges(steps, plan, source)
    shifts = delvto_values(output, devices, len(steps), source)
    found = []
    derate = plan["derate"]
    for index, step in enumerate(steps):
        inputs = tuple(check_input(None if step.get(name) is None
                                   else step[name] / derate * 1e9,
                                   condition.transition, f"{source}: sample {index}")
                       for name in ("input1", "input2"))
        edges = {record["edge"]: record for record in records if record["step"] == index}
        found.append({"edges": edges, "inputs": inputs, "delvto": shifts[index]})
    return found


def replay_worst(monte_carlo, replay):
    """Worst relative difference of a replayed delay from its Monte Carlo run, and where."""
    if len(monte_carlo) != len(replay) or not monte_carlo:
        raise MismatchError(f"{len(replay)} replayed samples for {len(monte_carlo)} Monte "
                            "Carlo runs")
    worst, where = -1.0, None
    for index, (first, second) in enumerate(zip(monte_carlo, replay)):
        for edge in EDGES:
            reference, value = first["edges"][edge]["delay"], second["edges"][edge]["delay"]
            difference = abs(value - reference) / abs(reference)
            if not math.isfinite(difference):
                raise MismatchError(f"sample {index} {edge}: replayed {value} s against {reference} s")
            if difference > worst:
                worst, where = difference, (index, edge)
    return worst, where


def resampled_shifts(shifts, seed=RESAMPLE_SEED):
    """Threshold shifts drawn for each device from a normal distribution with the mean and
    standard deviation of that device's shifts over the Monte Carlo samples."""
    if len(shifts) < 2:
        raise MismatchError("at least two Monte Carlo samples are needed to resample")
    paths = list(shifts[0])
    if any(list(sample) != paths for sample in shifts):
        raise MismatchError("the Monte Carlo samples print different devices")
    generator = np.random.default_rng(seed)
    values = np.array([[sample[path] for path in paths] for sample in shifts])
    means, deviations = values.mean(axis=0), values.std(axis=0, ddof=1)
    drawn = generator.normal(means, deviations, size=values.shape)
    return [dict(zip(paths, row)) for row in drawn]


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def study(job, conditions, samples=SAMPLES):
    """The three sets of every condition: {condition: {set: [sample records]}}, with the
    replay's worst relative error, by condition."""
    cell = next(cell for cell in job.cells if cell.name == CELL)
    kit = job.kit
    mismatch_subset = job.build / "models" / f"{job.corner.mismatch_section}.spice"
    write_atomic(mismatch_subset, kitmod.model_subset(kit, job.corner.mismatch_section))
    folder = job.decks / decks.stage_folder("mismatch")
    results, replays = {}, {}
    for condition in conditions:
        # Monte Carlo, one run for each seed
        rendered = [render(job, cell, condition, mismatch_subset, f"seed {seed}", folder,
                           seed=seed) for seed in range(1, samples + 1)]
        monte_carlo = run_decks(job, rendered, condition, "mismatch Monte Carlo")
        found = {SETS[0]: [sample for records in monte_carlo for sample in records]}

        # threshold-only sets on the nominal models
        for name, shifts in ((SETS[1], [sample["delvto"] for sample in found[SETS[0]]]),
                             (SETS[2], resampled_shifts([sample["delvto"]
                                                         for sample in found[SETS[0]]]))):
            deck = render(job, cell, condition, job.subset, name, folder,
                          samples=[[(path, f"{value:.9g}") for path, value
                                    in sample.items()] for sample in shifts])
            (records,) = run_decks(job, [deck], condition, f"mismatch {name}")
            found[name] = records
        replays[condition] = replay_worst(found[SETS[0]], found[SETS[1]])
        results[condition] = found
    return results, replays


def run_decks(job, rendered, condition, label):
    def check(plan, devices, path):
        return lambda output: samples_of(output, plan, devices, condition, path)
    pool_decks = [Deck(path, text, check(plan, devices, path))
                  for text, path, plan, devices in rendered]
    for _text, path, _plan, _devices in rendered:
        job.groups[Path(path)] = label
    outputs = job.pool.run(pool_decks, label=label)
    return [samples_of(output, plan, devices, condition, path)
            for output, (_text, path, plan, devices) in zip(outputs, rendered)]


def replay_gate(replays):
    """Gate lines for every condition whose replay misses its Monte Carlo runs."""
    return [f"{condition.label}: replayed delay of sample {where[0] + 1} ({where[1]} output) "
            f"is {worst:.3g} relative from its Monte Carlo run, more than "
            f"{REPLAY_TOLERANCE:g}"
            for condition, (worst, where) in replays.items() if worst > REPLAY_TOLERANCE]
