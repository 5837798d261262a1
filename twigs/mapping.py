# ----------------------------------------------------------------------------
# mapping.py: Yosys ABC mapping onto the written library
# ----------------------------------------------------------------------------

import functools
import json
import os
import re
import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from . import sta
from .cells import BUILT, cell_records
from .files import run_group, write_atomic
from .flow import LIBRARY_SUFFIX, VIEWS, build_root, report_folder

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "synth" / "map.ys"
EQUIV_SCRIPT = ROOT / "synth" / "equiv.ys"
DESIGNS = ROOT / "designs"

# ABC echoes each command after its prompt. Where its output is no terminal and TERM
# is unset, as in CI, an echo line of 80 columns or more comes back cut short, and
# Yosys 0.69 then misses the end of the script and waits for ever (a line of 79 passed
# and one of 80 hung). The scratch folder is therefore kept short, under /tmp.
SCRATCH_ROOT = "/tmp"
ABC_ECHO = "abc 01> source {}/yosys-abc-XXXXXX/abc.script"
ABC_LINE_LIMIT = 79

# file names of map.ys in its working folder
DESIGN_FILE     = "design.v"
LIBRARY_FILE    = "cells.lib"
MODELS_FILE     = "models.v"
NETLIST_FILE    = "mapped.json"
NAMED_FILE      = "named.json"
VERILOG_FILE    = "mapped.v"
STATISTICS_FILE = "stat.json"
LOG_FILE        = "yosys.log"
STA_FOLDER      = "sta"
EQUIV_LOG_FILE  = "equiv.log"

# lines of sat in the proof log
PROOF_PASSED = "SAT proof finished - no model found: SUCCESS!"
PROOF_FAILED = "SAT proof finished - model found: FAIL!"
MODEL_ROW = re.compile(r"^\s*\\(\S+)\s+\S+\s+\S+\s+(\S+)\s*$")
MODEL_ROWS = 8

FIRST_COMMENT = re.compile(r"\A\s*/\*(.*?)\*/", re.S)
PLACED = re.compile(r"^\s*([A-Za-z_]\w*)\s+[A-Za-z_]\w*\s*\(", re.M)
RUN_ID = re.compile(r"\bfrom run ([^\s;,]+)")


class MappingError(Exception):
    pass


class ProofError(MappingError):
    pass


@dataclass(frozen=True)
class Library:
    path: Path
    cells: tuple
    provenance: str
    run: str
    text: str = field(repr=False)


@dataclass(frozen=True)
class Mapped:
    design: Path
    top: str
    counts: dict                    # cell type -> instances
    area: float
    folder: Path
    proof: Path                     # log of the equivalence proof
    named: dict = field(default_factory=dict)   # library cell -> instances placed by name

    @property
    def placed_by_abc(self):
        """Cell type -> instances that ABC placed, the named ones left out."""
        placed = {cell: number - self.named.get(cell, 0)
                  for cell, number in self.counts.items()}
        return {cell: number for cell, number in placed.items() if number > 0}


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def read_library(path):
    """Cell names and provenance line of a written Liberty."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MappingError(f"{path}: cannot read the Liberty ({error.strerror}); expected "
                           "a library written by twigs run") from None

    comment = FIRST_COMMENT.match(text)
    provenance = " ".join(comment.group(1).split()) if comment else ""
    run = RUN_ID.search(provenance)
    if run is None:
        raise MappingError(f"{path}: the first comment does not name its run; expected "
                           "a provenance line with 'from run RUNID'")

    try:
        library = parse_liberty(text)
    except Exception as error:
        raise MappingError(f"{path}: cannot parse the Liberty: "
                           f"{getattr(error, 'e', error)!r}") from None
    cells = tuple(str(getattr(group.args[0], "value", group.args[0]))
                  for group in library.get_groups("cell") if group.args)
    if not cells:
        raise MappingError(f"{path}: no cell groups; expected the written cells")
    return Library(path, cells, provenance, run.group(1), text)


def default_liberty(build, corner, view="drawn"):
    """The one library of a netlist view that twigs run wrote for a corner."""
    folder = build / "lib" / corner
    suffix = LIBRARY_SUFFIX[view]
    found = sorted(path for path in folder.glob("*.lib")
                   if any(path.stem.endswith(other) for other in LIBRARY_SUFFIX.values()
                          if other) == bool(suffix) and path.stem.endswith(suffix))
    if len(found) != 1:
        listed = ", ".join(path.name for path in found) or "none"
        raise MappingError(f"{folder}: expected exactly one *{suffix}.lib of the {view} view, "
                           f"written by twigs run --corner {corner}; found {listed}")
    return found[0]


def default_designs():
    found = sorted(DESIGNS.glob("*.v"))
    if not found:
        raise MappingError(f"{DESIGNS}: no designs; expected at least one *.v")
    return found


# ----------------------------------------------------------------------------
# Yosys results
# ----------------------------------------------------------------------------

def load_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MappingError(f"{path}: no {what}; expected Yosys to write it") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MappingError(f"{path}: {what} cannot be read as JSON ({error})") from None


def count_table(value, where):
    """A dict of cell type to a positive whole count, or an error naming where."""
    if not isinstance(value, dict):
        raise MappingError(f"{where}: expected cell counts by type, found {value!r}")
    for name, number in value.items():
        if not isinstance(number, int) or isinstance(number, bool) or number < 1:
            raise MappingError(f"{where}: count of {name} is {number!r}; expected a whole "
                               "number of at least 1")
    return dict(value)


def read_statistics(path):
    """Cell counts by type and area of the design, from stat -json."""
    report = load_json(path, "statistics report")
    design = report.get("design") if isinstance(report, dict) else None
    if not isinstance(design, dict):
        raise MappingError(f"{path}: no 'design' section; expected the output of "
                           "stat -json")
    missing = [key for key in ("num_cells", "num_cells_by_type", "area") if key not in design]
    if missing:
        raise MappingError(f"{path}: the design section has no {', '.join(missing)}")

    counts = count_table(design["num_cells_by_type"], f"{path}: num_cells_by_type")
    total, area = design["num_cells"], design["area"]
    if not isinstance(total, int) or isinstance(total, bool) or total != sum(counts.values()):
        raise MappingError(f"{path}: num_cells is {total!r} but the counts by type add up "
                           f"to {sum(counts.values())}")
    if not isinstance(area, (int, float)) or isinstance(area, bool) or area < 0:
        raise MappingError(f"{path}: area is {area!r}; expected a number of at least 0")
    return counts, float(area)


def read_netlist(path):
    """Top module name and its cell counts by type, from write_json."""
    netlist = load_json(path, "mapped netlist")
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict):
        raise MappingError(f"{path}: no 'modules' section; expected the output of write_json")

    def blackbox(module):
        flag = module.get("attributes", {}).get("blackbox", "0")
        return str(flag).strip("0") != ""

    tops = [name for name, module in modules.items()
            if isinstance(module, dict) and not blackbox(module)]
    if len(tops) != 1:
        raise MappingError(f"{path}: {len(tops)} modules other than library cells "
                           f"({', '.join(tops) or 'none'}); expected one flat top module")

    counts = {}
    for name, cell in modules[tops[0]].get("cells", {}).items():
        if not isinstance(cell, dict) or "type" not in cell:
            raise MappingError(f"{path}: cell {name} of {tops[0]} has no type")
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    return tops[0], counts


def foreign_cells(counts, library_cells):
    return sorted(name for name in counts if name not in library_cells)


def read_named(path, library_cells):
    """Library cells placed by name in the source, from stat -json before ABC."""
    report = load_json(path, "statistics report before ABC")
    design = report.get("design") if isinstance(report, dict) else None
    if not isinstance(design, dict) or "num_cells_by_type" not in design:
        raise MappingError(f"{path}: no num_cells_by_type in a 'design' section; expected "
                           "the output of stat -json")
    counts = count_table(design["num_cells_by_type"], f"{path}: num_cells_by_type")
    return {cell: counts[cell] for cell in library_cells if cell in counts}


def lost_instances(named, counts):
    """Named cells of which the mapped netlist holds fewer than the source placed."""
    return sorted(cell for cell, number in named.items() if counts.get(cell, 0) < number)


# ----------------------------------------------------------------------------
# One design
# ----------------------------------------------------------------------------

def find_yosys():
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys: not found on the PATH; the mapping check needs "
                           "Yosys with its ABC")
    return yosys


def last_lines(text, count=4):
    """The last lines of Yosys's output, warnings left out where others remain."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    errors = [line for line in lines if not line.startswith("Warning")]
    return " | ".join((errors or lines)[-count:]) or "no output"


def run_yosys(command, folder, environment, design):
    """Exit status and output of Yosys, run in a process group of its own."""
    try:
        return run_group(command, folder, environment)
    except OSError as error:
        raise MappingError(f"{design}: yosys ({command[0]}) cannot be run: "
                           f"{error.strerror or error}") from None


def require_short(scratch, design):
    """Fails where ABC's echo of its script under scratch would be cut short."""
    line = ABC_ECHO.format(scratch)
    if len(line) > ABC_LINE_LIMIT:
        raise MappingError(f"{design}: ABC's scratch folder {scratch} makes its command "
                           f"echo {len(line)} columns long, more than the "
                           f"{ABC_LINE_LIMIT} at which Yosys still sees the script end")


def run_script(yosys, script, log, folder, design):
    """Exit status and output of Yosys running one script in folder."""
    # Yosys keeps ABC's copy of a Liberty in TMPDIR, keyed by path and checked by
    # mtime in whole seconds, so a library rewritten within a second of an earlier
    # run would be read stale. Each run gets an empty TMPDIR of its own.
    with tempfile.TemporaryDirectory(prefix="ys", dir=SCRATCH_ROOT) as scratch:
        require_short(scratch, design)
        environment = dict(os.environ, TMPDIR=scratch)
        return run_yosys([yosys, "-q", "-l", log, "-s", str(script)],
                         folder, environment, design)


@functools.cache
def built_cells():
    """Cell records of the default kit by kit name, read once."""
    from .kit import load_kit
    return {cell.kit_name: cell for cell in cell_records(load_kit()).values()}


def absent_models(design_text, library_cells, built=None):
    """Verilog of the built cells that the design places by name and the library lacks,
    each as the logic of its function, so that ABC maps them onto the library."""
    if built is None:
        built = built_cells()
    source = re.sub(r"/\*.*?\*/|//[^\n]*", " ", design_text, flags=re.S)
    placed = dict.fromkeys(PLACED.findall(source))
    defined = set(re.findall(r"\bmodule\s+([A-Za-z_]\w*)", source))
    lines = ["// logic of built cells placed by name that the library lacks, written by twigs map"]
    for name in placed:
        if name in library_cells or name in defined or name not in built:
            continue
        cell = built[name]
        ports = ", ".join([f"input {pin}" for pin in cell.inputs] + [f"output {cell.output}"])
        function = cell.function.replace("!", "~")
        lines += [f"module {name} ({ports});", f"  assign {cell.output} = {function};",
                  "endmodule"]
    return "\n".join(lines) + "\n"


def map_design(design, library, folder, yosys):
    """Maps one design with map.ys, checks that only library cells are left and
    proves the netlist equal to the design."""
    design = Path(design)
    if not design.is_file():
        raise MappingError(f"{design}: no such design; expected a Verilog file")
    if not SCRIPT.is_file():
        raise MappingError(f"{SCRIPT}: the mapping script is missing")

    # working folder, without the results of an earlier run
    # Yosys runs inside it, so TMPDIR must not be relative.
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in (NETLIST_FILE, NAMED_FILE, VERILOG_FILE, STATISTICS_FILE, LOG_FILE):
        (folder / name).unlink(missing_ok=True)
    shutil.copyfile(design, folder / DESIGN_FILE)
    (folder / LIBRARY_FILE).write_text(library.text)
    (folder / MODELS_FILE).write_text(absent_models(design.read_text(), library.cells))

    status, output = run_script(yosys, SCRIPT, LOG_FILE, folder, design)
    if status != 0:
        raise MappingError(f"{design}: yosys exited with status {status} mapping onto "
                           f"{library.path.name}; expected 0 ({last_lines(output)}; log in "
                           f"{folder / LOG_FILE})")

    # results
    top, cells = read_netlist(folder / NETLIST_FILE)
    if not cells:
        raise MappingError(f"{design}: mapped netlist of {top} holds no cells; expected "
                           "at least one library cell")
    counts, area = read_statistics(folder / STATISTICS_FILE)
    if counts != cells:
        raise MappingError(f"{folder / STATISTICS_FILE}: cell counts {counts} differ from "
                           f"the netlist's {cells}")
    foreign = foreign_cells(cells, library.cells)
    if foreign:
        listed = ", ".join(f"{name} ({cells[name]})" for name in foreign)
        raise MappingError(f"{design}: mapped netlist of {top} holds cells that are not in "
                           f"{library.path.name}: {listed}; expected library cells only")
    named = read_named(folder / NAMED_FILE, library.cells)
    lost = lost_instances(named, cells)
    if lost:
        listed = ", ".join(f"{short_name(cell)} ({cells.get(cell, 0)} of {named[cell]})"
                           for cell in lost)
        raise MappingError(f"{design}: mapped netlist of {top} lost cells placed by name in "
                           f"the source: {listed}; expected every named instance kept")
    proof = prove_equal(design, folder / VERILOG_FILE, library, folder, yosys)
    return Mapped(design, top, cells, area, folder, proof, named)


# ----------------------------------------------------------------------------
# Equivalence proof
# ----------------------------------------------------------------------------

def counterexample(log):
    """The values of sat's model after a failed proof, as name=bits."""
    rows = []
    for line in log.split(PROOF_FAILED, 1)[-1].splitlines():
        row = MODEL_ROW.match(line)
        if row:
            rows.append(f"{row.group(1)}={row.group(2)}")
    if not rows:
        return "no values printed"
    more = f" and {len(rows) - MODEL_ROWS} more" if len(rows) > MODEL_ROWS else ""
    return ", ".join(rows[:MODEL_ROWS]) + more


def prove_equal(design, mapped_verilog, library, folder, yosys):
    """Proves with equiv.ys that the mapped netlist equals its design; the log path."""
    design, mapped_verilog = Path(design), Path(mapped_verilog)
    if not EQUIV_SCRIPT.is_file():
        raise ProofError(f"{EQUIV_SCRIPT}: the proof script is missing")
    if not design.is_file():
        raise ProofError(f"{design}: no such design; expected a Verilog file")
    if not mapped_verilog.is_file():
        raise ProofError(f"{design}: no mapped netlist {mapped_verilog}; expected the "
                         f"{VERILOG_FILE} that map.ys writes")

    # working folder with design, library and netlist under the names of equiv.ys
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / EQUIV_LOG_FILE
    log_path.unlink(missing_ok=True)
    for source, name in ((design, DESIGN_FILE), (mapped_verilog, VERILOG_FILE)):
        if source.resolve() != folder / name:
            shutil.copyfile(source, folder / name)
    (folder / LIBRARY_FILE).write_text(library.text)
    (folder / MODELS_FILE).write_text(absent_models(design.read_text(), library.cells))

    status, output = run_script(yosys, EQUIV_SCRIPT, EQUIV_LOG_FILE, folder, design)
    read_proof(design, status, output, log_path)
    return log_path


def read_proof(design, status, output, log_path):
    """Passes only on a clean exit and one success line of sat in the log."""
    try:
        log = Path(log_path).read_text()
    except FileNotFoundError:
        log = None
    except (OSError, UnicodeDecodeError) as error:
        raise ProofError(f"{design}: the proof log {log_path} cannot be read "
                         f"({error})") from None

    # a counterexample first, whatever the exit status
    if log is not None and PROOF_FAILED in log:
        raise ProofError(f"{design}: mapped netlist is not equal to the design, "
                         f"counterexample {counterexample(log)} (log in {log_path})")
    if status != 0:
        raise ProofError(f"{design}: yosys exited with status {status} proving the mapped "
                         f"netlist equal to the design; expected 0 ({last_lines(output)}; "
                         f"log in {log_path})")
    if log is None:
        raise ProofError(f"{design}: no proof log {log_path}; expected Yosys to write it")
    passed = log.count(PROOF_PASSED)
    if passed != 1:
        raise ProofError(f"{design}: the proof log {log_path} holds {passed} lines "
                         f"'{PROOF_PASSED}'; expected exactly one")


# ----------------------------------------------------------------------------
# Every design and the report
# ----------------------------------------------------------------------------

def short_name(cell):
    return cell.split("__")[-1]


def spoken_list(names, conjunction="and"):
    names = list(names)
    if len(names) < 2:
        return "".join(names)
    return f"{', '.join(names[:-1])} {conjunction} {names[-1]}"


def counted(counts, library_cells):
    """'4 inv_1, 15 nand2_1' in library order, or 'none'."""
    return ", ".join(f"{counts[cell]} {short_name(cell)}"
                     for cell in library_cells if counts.get(cell)) or "none"


def cell_usage(library_cells, mapped):
    """Written cells that ABC placed in any design, that ABC placed in none, and that
    no design holds, each in library order."""
    placed = {cell for result in mapped for cell in result.placed_by_abc}
    held = {cell for result in mapped for cell in result.counts}
    return ([cell for cell in library_cells if cell in placed],
            [cell for cell in library_cells if cell not in placed],
            [cell for cell in library_cells if cell not in held])


def absent_cells(library_cells):
    """Built cells that the library does not hold, in the order they were built."""
    held = {short_name(cell) for cell in library_cells}
    return [name for name in BUILT if name not in held]


def usage_lines(library, results):
    """Origin table and the sentences on cells used, over the mapped designs."""
    mapped = {design: result for design, result in results.items() if result is not None}
    if not mapped:
        return []
    lines = ["", "The next table gives the origin of the cells in each mapped netlist. ABC "
             "maps only the logic that Yosys builds from the source, so a library cell "
             "instantiated by name in the source is kept as it is and counted apart.", "",
             "| design | placed by ABC | instantiated by name |", "|---|---|---|"]
    for design, result in mapped.items():
        lines.append(f"| {design.stem} | {counted(result.placed_by_abc, library.cells)} | "
                     f"{counted(result.named, library.cells)} |")

    placed, never, unused = [[short_name(cell) for cell in cells]
                             for cells in cell_usage(library.cells, mapped.values())]
    failed = len(results) - len(mapped)
    count = f"{len(mapped)} mapped design{'s' if len(mapped) > 1 else ''}"
    if failed:
        count += f" ({failed} failed and {'is' if failed == 1 else 'are'} not counted)"
    sentence = f"Over the {count}, ABC placed {spoken_list(placed) or 'no cell'}"
    sentence += (f" and never placed {spoken_list(never, 'or')}." if never
                 else ", every written cell.")
    held = (f"No mapped design holds {spoken_list(unused, 'or')}." if unused
            else "Every written cell is held by at least one mapped design.")
    absent = absent_cells(library.cells)
    if absent:
        held += (f" The library does not hold {spoken_list(absent, 'or')}, so ABC could not "
                 f"place {'it' if len(absent) == 1 else 'them'}.")
    lines += ["", f"{sentence} {held}"]

    for design, result in mapped.items():
        for cell, number in ((cell, result.named[cell]) for cell in library.cells
                             if result.named.get(cell)):
            total = result.counts[cell]
            kept = (f"all {number}" if total == number
                    else f"these {number} among {total} in all")
            lines += ["", f"{design.stem} instantiates {number} {short_name(cell)} by name, "
                          f"and its mapped netlist holds {kept}."]
    return lines


def timing_lines(timed):
    """Table of OpenSTA's slowest path of every timed design at each transition."""
    if not timed:
        return []
    transitions = sorted({transition for _design, transition in timed})
    lines = ["", "## OpenSTA timing", "",
             "OpenSTA times each mapped netlist on this library with no wires (sta/paths.tcl). "
             "Every input is driven by a straight ramp of the stated transition and every "
             "output is loaded by the input pin of one inv_1. OpenSTA then writes the SDF of "
             "the design and reads it back, which must give no warning, leave no arc without "
             "annotation and time the ten slowest paths as before within the rounding of the "
             "SDF. The table gives the slowest path of each design.", "",
             "| design | " + " | ".join(f"{transition:g} ns: slowest path | ps"
                                         for transition in transitions) + " | SDF read back |",
             "|---|" + "---|---:|" * len(transitions) + "---|"]
    for design in dict.fromkeys(design for design, _transition in timed):
        cells = []
        for transition in transitions:
            slowest = timed[(design, transition)].paths[0]
            cells.append(f"{slowest.start} to {slowest.end} | {slowest.arrival * 1e3:.2f}")
        lines.append(f"| {design.stem} | " + " | ".join(cells) + " | equal |")
    return lines


def report_text(library, results, failures, errors=None, timed=None):
    errors = errors or {}
    lines = [f"<!-- generated by twigs map (twigs.mapping) on the library of run "
             f"{library.run} -->", "",
             "# Mapping onto the written library", "",
             f"Library: `{library.path.name}`, run {library.run}.", "",
             f"Provenance line: \"{library.provenance}\"", "",
             "Each design is mapped by Yosys with `abc -liberty` onto this library's cells "
             "only (synth/map.ys). Each mapped netlist is then proved equal to its design "
             "by Yosys (synth/equiv.ys), which reads the cells as the logic of their "
             "Liberty functions, builds a miter of the design and the netlist, and shows "
             "with `sat -verify -prove trigger 0` that no input value sets their outputs "
             "apart. A library cell that a design instantiates by name is left in place by "
             "ABC, and the proof reads it on both sides as the logic of its function. The "
             "table gives the cells of each mapped netlist and the result of the proof.", ""]
    columns = [short_name(cell) for cell in library.cells]
    lines.append("| design | result | cells | area | " + " | ".join(columns)
                 + " | equal to source |")
    lines.append("|---|---|---:|---:|" + "---:|" * len(columns) + "---|")
    for design, mapped in results.items():
        if mapped is None:
            proof = "failed" if isinstance(errors.get(design), ProofError) else "not run"
            lines.append(f"| {design.stem} | failed | | |" + " |" * len(columns)
                         + f" {proof} |")
            continue
        counts = " | ".join(str(mapped.counts.get(cell, 0)) for cell in library.cells)
        lines.append(f"| {design.stem} | mapped | {sum(mapped.counts.values())} | "
                     f"{mapped.area:g} | {counts} | proved |")
    lines += usage_lines(library, results)
    lines += timing_lines(timed)
    if failures:
        lines += ["", "## Failures", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def check(designs, liberty, work, report, timing=False):
    """Maps every design; writes the report and raises if any design fails. With timing,
    OpenSTA also times every mapped design at each of sta.RAMPS and reads its SDF back."""
    designs = [Path(design) for design in designs]
    if not designs:
        raise MappingError("no designs given; expected at least one Verilog file")
    stems = [design.stem for design in designs]
    repeated = sorted({stem for stem in stems if stems.count(stem) > 1})
    if repeated:
        raise MappingError(f"designs share the name {', '.join(repeated)}; expected one "
                           "working folder for each")

    library = read_library(liberty)
    yosys = find_yosys()
    results, failures, errors = {}, [], {}
    for design in designs:
        try:
            results[design] = map_design(design, library, Path(work) / design.stem, yosys)
        except MappingError as error:
            results[design] = None
            errors[design] = error
            failures.append(str(error))
    if failures:
        write_atomic(Path(report), report_text(library, results, failures, errors))
        raise MappingError(f"{len(failures)} of {len(designs)} designs failed the mapping "
                           f"check (report in {report}):\n  " + "\n  ".join(failures))

    # OpenSTA on every mapped design, only once all of them map
    timed, missed = {}, []
    if timing:
        try:
            load = sta.library_load(library.path)
        except sta.StaError as error:
            load, missed = None, [str(error)]
    for design, mapped in results.items() if timing and not missed else ():
        for transition in sta.RAMPS:
            try:
                timed[(design, transition)] = sta.time_design(
                    library.path, mapped.folder / VERILOG_FILE, mapped.top, transition,
                    mapped.folder / STA_FOLDER, load=load)
            except sta.StaError as error:
                missed.append(str(error))
    if missed:
        write_atomic(Path(report), report_text(library, results, missed, errors))
        raise MappingError(f"OpenSTA failed {len(missed)} of {len(designs) * len(sta.RAMPS)} "
                           f"timing runs (report in {report}):\n  " + "\n  ".join(missed))
    write_atomic(Path(report), report_text(library, results, [], errors, timed))
    return library, results


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def add_parser(commands):
    command = commands.add_parser(
        "map", help="map the designs onto the written library with Yosys and ABC",
        description="Maps each design with Yosys (synth/map.ys, abc -liberty) onto the "
                    "cells of one written Liberty and fails if any other cell is left or "
                    "if a mapped netlist is not proved equal to its design (synth/equiv.ys). "
                    "Writes BUILD/report/CORNER/mapping.md.")
    command.add_argument("designs", nargs="*",
                         help="Verilog designs (default: designs/*.v in the checkout)")
    command.add_argument("--corner", default="tt",
                         help="corner of the library (default: %(default)s)")
    command.add_argument("--liberty", default=None,
                         help="Liberty to map onto (default: the one BUILD/lib/CORNER/*.lib)")
    command.add_argument("--view", default="both", choices=(*VIEWS, "both"),
                         help="netlist view whose library is mapped (default: %(default)s)")
    command.add_argument("--build", default=None,
                         help="build folder (default: TWIGS_BUILD, else build/ in the checkout)")
    return command


def command(args):
    build = build_root(args.build)
    designs = [Path(design) for design in args.designs] or default_designs()
    views = VIEWS if args.view == "both" else (args.view,)
    if args.liberty and len(views) > 1:
        raise MappingError("--liberty names one library, so it needs --view drawn or layout")
    for view in views:
        liberty = Path(args.liberty) if args.liberty else default_liberty(build, args.corner,
                                                                          view)
        report = report_folder(build, args.corner, view) / "mapping.md"
        library, results = check(designs, liberty, build / "map" / args.corner / view, report,
                                 timing=True)
        for design, mapped in results.items():
            named = (f"; {counted(mapped.named, library.cells)} instantiated by name"
                     if mapped.named else "")
            print(f"{design.stem} ({view} view): {counted(mapped.counts, library.cells)}"
                  f"{named}; proved equal to the design")
        _placed, _never, unused = cell_usage(library.cells, results.values())
        if unused:
            print(f"no design holds {spoken_list(map(short_name, unused), 'or')}")
        absent = absent_cells(library.cells)
        if absent:
            print(f"the library does not hold {spoken_list(absent, 'or')}")
        print(f"OpenSTA timed every mapped design at "
              f"{' and '.join(f'{transition:g}' for transition in sta.RAMPS)} ns and read its "
              "SDF back")
        print(f"mapped onto {library.path.name} (run {library.run}); report in {report}")
    return 0
