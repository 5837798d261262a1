# ----------------------------------------------------------------------------
# pool.py: ngspice job pool and result cache
# ----------------------------------------------------------------------------

import collections
import hashlib
import json
import os
import queue
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, FIRST_EXCEPTION, wait
from dataclasses import dataclass
from pathlib import Path

from tqdm import tqdm

from .measure import MeasureError, first_error_line, parse_steps

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"""^\s*\.(include|inc|lib)\s+["']?([^"'\s]+)["']?(\s+\S+)?""",
                     re.IGNORECASE)
RESULT_LINE = re.compile(r"^\w+ = \S+\s*$")
NGSPICE = "ngspice"


class PoolError(Exception):
    pass


@dataclass(frozen=True)
class Deck:
    path: Path          # where the rendered deck is kept
    text: str


def cache_root():
    return Path(os.environ.get("TWIGS_CACHE", ROOT / "build" / "cache"))


def ngspice_version():
    try:
        done = subprocess.run([NGSPICE, "-v"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise PoolError("ngspice is not on the PATH") from None
    for line in done.stdout.splitlines():
        if "ngspice" in line.lower():
            return line.strip()
    raise PoolError(f"ngspice -v printed no version line: {done.stdout[:200]!r}")


def loaded_files(text, memo=None):
    """Every file a deck loads through .include and .lib, followed recursively.

    A one-word .lib line opens a section and loads nothing. A relative path in an
    included file is taken from that file's folder, as ngspice takes it. memo keeps
    the loads of each file by path, time and size, so a model file is read once.
    """
    memo = {} if memo is None else memo
    found = []
    pending = collections.deque(_loads(text, None))
    while pending:
        path = pending.popleft()
        if path in found:
            continue
        if not path.is_file():
            raise PoolError(f"included file {path} is missing")
        found.append(path)
        status = path.stat()
        stamp = (path, status.st_mtime_ns, status.st_size)
        if stamp not in memo:
            memo[stamp] = _loads(path.read_text(errors="replace"), path.parent)
        pending.extend(memo[stamp])
    return found


def _loads(body, folder):
    """Files named by the .include and .lib lines of one text."""
    paths = []
    for line in body.splitlines():
        match = INCLUDE.match(line)
        if not match:
            continue
        if match.group(1).lower() == "lib" and match.group(3) is None:
            continue
        path = Path(match.group(2))
        if not path.is_absolute():
            if folder is None:
                raise PoolError(f"include {path} is relative; decks run in worker "
                                "folders, so a deck's own includes must be absolute")
            path = folder / path
        paths.append(path)
    return paths


def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def failure_line(done):
    """The line that says why ngspice stopped: its first message on stderr, else any error."""
    for line in done.stderr.splitlines():
        if line.strip() and not line.startswith(("Note:", "Warning:")) \
                and "fatal error in ngspice" not in line:
            return line.strip()
    return first_error_line(done.stdout + done.stderr) or f"exit code {done.returncode}"


class Pool:
    """Runs decks, one ngspice process and thread per worker folder."""

    def __init__(self, jobs=None, max_runs=None, spiceinit=(), osdi=(), run_root=None,
                 progress=True):
        self.jobs = jobs or len(os.sched_getaffinity(0))
        self.max_runs = max_runs
        self.runs = 0
        self.hits = 0
        self.spiceinit = "set num_threads=1\n" + "".join(f"{line}\n" for line in spiceinit)
        self.osdi = tuple(osdi)
        self.run_root = Path(run_root or ROOT / "build" / "run")
        self.progress = progress
        self.version = ngspice_version()
        self._digests = {}
        self._loads = {}

    # cache key
    def key(self, deck):
        digest = hashlib.sha256()
        digest.update(deck.text.encode())
        digest.update(self.version.encode())
        digest.update(self.spiceinit.encode())
        for path in loaded_files(deck.text, self._loads) + [Path(p) for p in self.osdi]:
            status = path.stat()
            memo = (path, status.st_mtime_ns, status.st_size)
            if memo not in self._digests:
                self._digests[memo] = file_digest(path)
            digest.update(str(path).encode() + self._digests[memo].encode())
        return digest.hexdigest()

    def _entry(self, key):
        return cache_root() / key[:2] / f"{key}.json"

    def lookup(self, key):
        entry = self._entry(key)
        if entry.is_file():
            return json.loads(entry.read_text())
        return None

    def store(self, key, deck, output):
        entry = self._entry(key)
        entry.parent.mkdir(parents=True, exist_ok=True)
        lines = [line for line in output.splitlines() if RESULT_LINE.match(line)]
        record = {"deck": str(deck.path), "ngspice": self.version, "lines": lines}
        temporary = entry.with_suffix(f".tmp{os.getpid()}")
        temporary.write_text(json.dumps(record))
        temporary.replace(entry)
        return record

    # one run
    def _run(self, deck, folders):
        folder = folders.get()
        try:
            (folder / ".spiceinit").write_text(self.spiceinit)
            target = folder / "deck.sp"
            target.write_text(deck.text)
            environment = dict(os.environ, OMP_NUM_THREADS="1")
            try:
                done = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=folder, env=environment,
                                      capture_output=True, text=True, check=False)
            except FileNotFoundError:
                raise PoolError("ngspice is not on the PATH") from None
            output = done.stdout + "\n" + done.stderr
            if done.returncode != 0:
                raise PoolError(f"{deck.path}: ngspice failed: {failure_line(done)}")
            try:
                parse_steps(output, deck.path)
            except MeasureError as error:
                raise PoolError(str(error)) from None
            return output
        finally:
            folders.put(folder)

    def run(self, decks, label="ngspice"):
        """Measurement lines of every deck, in order; stops at the first failure."""
        keys = [self.key(deck) for deck in decks]
        results = [None] * len(decks)
        uncached = []
        for index, key in enumerate(keys):
            cached = self.lookup(key)
            if cached is not None:
                results[index] = "\n".join(cached["lines"])
                self.hits += 1
            else:
                uncached.append(index)
        if self.max_runs is not None and self.runs + len(uncached) > self.max_runs:
            raise PoolError(f"{label}: {self.runs + len(uncached)} runs would exceed --max-runs "
                            f"{self.max_runs}")
        for deck in decks:
            deck.path.parent.mkdir(parents=True, exist_ok=True)
            deck.path.write_text(deck.text)
        if not uncached:
            return results
        folders = queue.Queue()
        for worker in range(self.jobs):
            folder = self.run_root / f"worker{worker}"
            folder.mkdir(parents=True, exist_ok=True)
            folders.put(folder)
        # tqdm turns itself off where standard error is not a terminal
        bar = tqdm(total=len(uncached), desc=label, file=sys.stderr,
                   disable=None if self.progress else True, leave=False)
        with ThreadPoolExecutor(max_workers=self.jobs) as executor:
            futures = {executor.submit(self._run, decks[index], folders): index
                       for index in uncached}
            pending = set(futures)
            while pending:
                done, pending = wait(pending, return_when=FIRST_EXCEPTION)
                for future in done:
                    error = future.exception()
                    if error is not None:
                        for other in pending:
                            other.cancel()
                        bar.close()
                        raise error
                    index = futures[future]
                    record = self.store(keys[index], decks[index], future.result())
                    results[index] = "\n".join(record["lines"])
                    self.runs += 1
                    bar.update()
        bar.close()
        return results
