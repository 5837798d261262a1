# ----------------------------------------------------------------------------
# layout.py: Magic extraction of the kit layouts
# ----------------------------------------------------------------------------

import shlex
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "twigs_layout.toml"
TAIL_LINES = 20


class LayoutError(Exception):
    pass


def extract(config, cells, folder, log_folder, jobs):
    """Path of the extracted CELL.spice of every cell, keyed by TWIGS name."""
    cells = list(cells)
    if not cells:
        raise LayoutError("no cells to extract")
    if not (isinstance(jobs, int) and jobs >= 1):
        raise LayoutError(f"jobs must be a whole number of 1 or more, not {jobs!r}")

    # tools
    # signoff calls magic itself, so its absence is reported here and not as a
    # failure deep inside signoff's log.
    for tool, use in (("signoff", "runs the extraction"), ("magic", "extracts the layouts")):
        if shutil.which(tool) is None:
            raise LayoutError(f"{tool} is not on the PATH; it {use} for "
                              f"'signoff extract {config}'")

    # command
    # signoff takes the paths inside the configuration from the repository root.
    folder, log_folder = Path(folder).resolve(), Path(log_folder).resolve()
    command = ["signoff", "extract", str(Path(config).resolve()),
               *[cell.kit_name for cell in cells],
               "--to", str(folder), "--out", str(log_folder), "-j", str(jobs)]
    shown = shlex.join(command)

    # signoff does not empty the --to folder, so an old netlist is removed first
    # to keep it from passing for one that this run failed to write.
    paths = {cell.name: folder / f"{cell.kit_name}.spice" for cell in cells}
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for path in paths.values():
            path.unlink(missing_ok=True)
    except OSError as error:
        raise LayoutError(f"folder {folder} cannot take the netlists of '{shown}': "
                          f"{error.strerror or error}") from None

    # run
    try:
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace")
    except OSError as error:
        raise LayoutError(f"'{shown}' cannot be started: {error.strerror or error}") from None
    if done.returncode != 0:
        tail = "\n".join(f"  {line}" for line in done.stdout.splitlines()[-TAIL_LINES:])
        raise LayoutError(f"'{shown}' exited with status {done.returncode}; its last "
                          f"output:\n{tail or '  (none)'}")

    # written netlists
    for path in paths.values():
        if not path.is_file():
            raise LayoutError(f"'{shown}' exited with status 0 but did not write {path}")
        if not path.read_text(errors="replace").strip():
            raise LayoutError(f"'{shown}' exited with status 0 but wrote an empty {path}")
    return paths
