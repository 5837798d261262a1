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
STEP_SAMPLES = 10               # samples of a threshold-only set in one deck

# The replay applies each shift as ngspice read it back, which can be one unit in the
# last place off the Monte Carlo value. At the characterisation's reltol of 1e-4 that
# moved the time steps enough to put one FO1 delay 2.2e-4 off its Monte Carlo run, so the
# study's decks are solved a hundred times tighter. trtol is ngspice's default, because
# at trtol 1 and reltol 1e-6 the FO4 deck stopped with "Timestep too small" at the ramp.
OPTIONS = "reltol=1e-6 abstol=1e-14 vntol=1e-7 trtol=7 chgtol=1e-18"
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
        options=OPTIONS, seed=seed, start=start, ramp=ramp, second=second, stop=stop,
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
            steps = [[(path, f"{value:.17g}") for path, value in sample.items()]
                     for sample in shifts]
            rendered = [render(job, cell, condition, job.subset, f"{name} {first + 1}", folder,
                               samples=steps[first:first + STEP_SAMPLES])
                        for first in range(0, len(steps), STEP_SAMPLES)]
            found[name] = [sample for records in run_decks(job, rendered, condition,
                                                           f"mismatch {name}")
                           for sample in records]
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


# ----------------------------------------------------------------------------
# Run and report
# ----------------------------------------------------------------------------

def set_rows(found, edge):
    """(name, t_p, V_ov, t_ov) of every set for one output edge, as statistics reads them."""
    rows = []
    for name in SETS:
        records = [sample["edges"][edge] for sample in found[name]]
        rows.append((name, [record["delay"] for record in records],
                     [record["v_ov"] for record in records],
                     [record["t_ov"] for record in records]))
    return rows


def record_of(run_id, scope, results, replays, seconds):
    """JSON-ready record of one run: every sample's figures, the replay and the inputs."""
    conditions = []
    for condition, found in results.items():
        worst, where = replays[condition]
        inputs = [value for sample in found[SETS[0]] for value in sample["inputs"]]
        conditions.append({
            "fanout": condition.fanout, "transition": condition.transition,
            "vdd": condition.vdd, "replay_worst": worst, "replay_where": list(where),
            "inputs": [min(inputs), max(inputs)],
            "sets": {name: {edge: {quantity: [sample["edges"][edge][quantity]
                                              for sample in found[name]]
                                   for quantity in ("delay", "v_ov", "t_ov")}
                            for edge in EDGES}
                     for name in SETS}})
    return {"run": run_id, "scope": scope, "samples": SAMPLES, "seconds": seconds,
            "resample_seed": RESAMPLE_SEED, "conditions": conditions}


def section_text(record, number, folder):
    """One run's conditions: inputs and replay, then each condition's tables and bins."""
    from . import statistics

    scope = ("the CI condition" if record["scope"] == "ci" else "every condition")
    heading = "The CI condition" if record["scope"] == "ci" else "Every condition"
    lines = [f"## {number} {heading}, run {record['run']}", "",
             f"Run {record['run']} of `twigs mismatch` simulated {scope} with "
             f"{record['samples']} Monte Carlo samples each and took {record['seconds']:.0f} s "
             f"of wall time. The table gives the input transition measured at the device over "
             f"both edges of every Monte Carlo sample, and the worst relative difference of a "
             f"replayed delay from its Monte Carlo run.", "",
             "| condition | measured input transition (ns) | replay worst (relative) |",
             "|---|---|---|"]
    for item in record["conditions"]:
        condition = Condition(item["fanout"], item["transition"], item["vdd"])
        low, high = item["inputs"]
        sample, edge = item["replay_where"]
        lines.append(f"| {condition.label} | {low:.5g} to {high:.5g} "
                     f"| {item['replay_worst']:.3g} (sample {sample + 1}, {edge} output) |")
    index = 0
    for item in record["conditions"]:
        condition = Condition(item["fanout"], item["transition"], item["vdd"])
        for edge in EDGES:
            index += 1
            title = f"{condition.label}, {edge} output"
            rows = [(name, item["sets"][name][edge]["delay"], item["sets"][name][edge]["v_ov"],
                     item["sets"][name][edge]["t_ov"]) for name in SETS]
            lines += ["", f"### {number}.{index} {title}", "",
                      statistics.table_text(rows, title).rstrip()]
            slug = f"{condition.slug}_{edge}"
            statistics.scatter_png(folder / f"{slug}_scatter.png", rows, title)
            monte_carlo = rows[0]
            statistics.histogram_png(folder / f"{slug}_t_p.png", monte_carlo[1],
                                     f"{title}, Monte Carlo t_p", "t_p")
            ratios = [t_ov / t_p for t_p, t_ov in zip(monte_carlo[1], monte_carlo[3])]
            statistics.histogram_png(folder / f"{slug}_ratio.png", ratios,
                                     f"{title}, Monte Carlo t_ov / t_p", "t_ov/t_p")
            lines += ["", statistics.bins_text(monte_carlo[1], f"{title}, Monte Carlo t_p",
                                               "t_p").rstrip(),
                      "", statistics.bins_text(ratios, f"{title}, Monte Carlo t_ov / t_p",
                                               "t_ov/t_p").rstrip()]
    return lines


def page_text(records, folder):
    """The study's page from the records of its runs, the CI condition's first."""
    from . import statistics

    runs = ", ".join(record["run"] for record in records)
    lines = [f"<!-- generated by twigs.mismatch (twigs mismatch) from runs {runs} -->", "",
             "# Delay against overshoot under mismatch", "",
             "The drawn inv_1 is driven by a straight ramp and loaded by inv_1 gates, as its "
             "own fan-out. The Monte Carlo set runs the kit's mismatch models (section "
             f"tt_mm) once for each seed from 1 to {SAMPLES}, and every run prints the "
             "threshold shift (delvto) of every device. The replay set applies each "
             "sample's own shifts to the nominal models, and the resampled set draws each "
             "device's shift from a normal distribution with the mean and standard deviation "
             f"of its Monte Carlo shifts (NumPy seed {RESAMPLE_SEED}). A replayed delay more "
             f"than {REPLAY_TOLERANCE:g} relative from its Monte Carlo run, or a measured "
             f"input transition more than {TRANSITION_TOLERANCE:.0%} from its label, fails "
             "the study. The output falls on the input's rising edge and rises on its "
             "falling edge. The bins below are those of the Monte Carlo set, and the scatter "
             "plots and histograms are PNG files beside the build's copy of this page.", ""]
    number = 1
    for scope in ("ci", "all"):
        record = next((record for record in records if record["scope"] == scope), None)
        if record is None:
            lines += [f"## {number} {'The CI condition' if scope == 'ci' else 'Every condition'}",
                      "", "No run of this scope is in the build.", ""]
        else:
            lines += section_text(record, number, folder) + [""]
        number += 1
    lines += [f"## {number} The paper's figures", "", statistics.paper_table_text().rstrip()]
    return "\n".join(lines) + "\n"


def run(corner_name, conditions, jobs=None, max_runs=None, build=None, cache=None):
    """The study over conditions; writes the run's record and the page, then fails where
    the replay misses. Returns (run, page, replays, seconds)."""
    import time

    from . import flow

    started = time.monotonic()
    job = flow.Job(corner_name, [CELL], jobs, max_runs, build=build, cache=cache, view="drawn")
    job.cin = float(np.mean(job.input_capacitance()[(CELL, job.cells[0].inputs[0])]))
    results, replays = study(job, conditions)
    run_id = flow.run_identifier(job)
    seconds = time.monotonic() - started
    scope = "ci" if tuple(conditions) == (CI_CONDITION,) else "all"

    folder = flow.report_folder(job.build, corner_name, "drawn") / "mismatch"
    folder.mkdir(parents=True, exist_ok=True)
    record = record_of(run_id, scope, results, replays, seconds)
    write_atomic(folder / f"{scope}.json", json.dumps(record, indent=1))
    records = []
    for name in ("ci", "all"):
        path = folder / f"{name}.json"
        if path.is_file():
            records.append(json.loads(path.read_text()))
    page = folder / "mismatch.md"
    write_atomic(page, page_text(records, folder))

    problems = replay_gate(replays)
    if problems:
        raise MismatchError("replay gate missed:\n  " + "\n  ".join(problems))
    return run_id, page, replays, seconds
