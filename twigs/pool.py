# ----------------------------------------------------------------------------
# pool.py: ngspice job pool and result cache
# ----------------------------------------------------------------------------

import hashlib
import json
import os
import queue
import re
import shutil
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from tqdm import tqdm

from .measure import MeasureError, first_error_line, parse_steps

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"""^(\s*\.(include|inc|lib)\s+)("[^"]*"|'[^']*'|[^"'\s]+)(\s+\S+)?""",
                     re.IGNORECASE)
RESULT_LINE = re.compile(r"^\w+ = \S+\s*$")
TRAN = re.compile(r"^\s*tran\s", re.IGNORECASE | re.MULTILINE)
NGSPICE = "ngspice"

# progress lines printed off a terminal, as shares of a stage's runs
PROGRESS_SHARES = (0.25, 0.5, 0.75)


class PoolError(Exception):
    pass


@dataclass(frozen=True)
class Deck:
    path: Path          # where the rendered deck is kept
    text: str
    check: object = field(default=None, compare=False)   # check(output), raises MeasureError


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


# ----------------------------------------------------------------------------
# Include walk
# ----------------------------------------------------------------------------

class IncludeWalk:
    """Digest of a deck's text and of every file it loads through .include and .lib.

    Each include line is replaced by the digest of its file's own content, followed
    recursively, so the digest holds no path. A one-word .lib line opens a section and
    loads nothing. A relative path in an included file is taken from that file's
    folder, as ngspice takes it. Each file is read once, by path, time and size.
    """

    def __init__(self):
        self._files = {}

    def text(self, text, folder=None, chain=()):
        """(digest, files loaded in walk order) of a text."""
        lines, files = text.splitlines(), []
        for number, path in _loads(text, folder):
            digest, loaded = self.file(path, chain)
            match = INCLUDE.match(lines[number])
            lines[number] = f"{match.group(1)}{digest}{match.group(4) or ''}"
            files += loaded
        return hashlib.sha256("\n".join(lines).encode()).hexdigest(), files

    def file(self, path, chain=()):
        if path in chain:
            raise PoolError(f"included file {path} includes itself")
        if not path.is_file():
            raise PoolError(f"included file {path} is missing")
        status = path.stat()
        stamp = (path, status.st_mtime_ns, status.st_size)
        if stamp not in self._files:
            raw = path.read_bytes()
            try:
                text = raw.decode()
            except UnicodeDecodeError:
                self._files[stamp] = (hashlib.sha256(raw).hexdigest(), [path])
            else:
                digest, loaded = self.text(text, path.parent, chain + (path,))
                self._files[stamp] = (digest, [path] + loaded)
        return self._files[stamp]


def loaded_files(text):
    """Every file a deck loads, each once, in walk order."""
    return list(dict.fromkeys(IncludeWalk().text(text)[1]))


def _loads(body, folder):
    """(line number, path) of each file named by the .include and .lib lines of a text."""
    paths = []
    for number, line in enumerate(body.splitlines()):
        match = INCLUDE.match(line)
        if not match:
            continue
        if match.group(2).lower() == "lib" and match.group(4) is None:
            continue
        name = match.group(3)
        if name[0] in "\"'":
            name = name[1:-1]
        path = Path(name)
        if not path.is_absolute():
            if folder is None:
                raise PoolError(f"include {path} is relative; decks run in worker "
                                "folders, so a deck's own includes must be absolute")
            path = folder / path
        paths.append((number, path))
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


@dataclass(frozen=True)
class Finished:
    returncode: int
    stdout: str
    stderr: str
    seconds: float      # user and system time of the ngspice process


class Interrupted(Exception):
    pass


def startup_text(spiceinit=()):
    """The .spiceinit of every worker folder: one thread, then the kit's own lines."""
    return "set num_threads=1\n" + "".join(f"{line}\n" for line in spiceinit)


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------

class Pool:
    """Runs decks, one ngspice process and thread per worker folder."""

    def __init__(self, jobs=None, max_runs=None, spiceinit=(), osdi=(), run_root=None,
                 progress=True, cache=None):
        if jobs is not None and jobs < 1:
            raise PoolError(f"--jobs must be 1 or more, not {jobs}")
        if max_runs is not None and max_runs < 0:
            raise PoolError(f"--max-runs must be 0 or more, not {max_runs}")
        self.jobs = jobs or len(os.sched_getaffinity(0))
        self.max_runs = max_runs
        self.runs = 0
        self.hits = 0
        self.spiceinit = startup_text(spiceinit)
        self.osdi = tuple(osdi)
        self.run_root = Path(run_root or ROOT / "build" / "run")
        self.cache = Path(cache) if cache is not None else cache_root()
        self.progress = progress
        self.version = ngspice_version()
        self.keys = set()                 # every key this pool has looked up
        self.seconds = []                 # (deck path, ngspice core-seconds) of each fresh run
        self._walk = IncludeWalk()
        self._reported = set()
        self._children = set()
        self._children_lock = threading.Lock()
        self._count_lock = threading.Lock()
        self._stopping = threading.Event()
        self._stopped = threading.Event()

    # cache key
    def key(self, deck):
        """SHA-256 of the deck with every loaded file replaced by its content's digest.

        The key holds no path, so moving a clone or its build folder keeps its cache,
        and the set of keys of a run is the digest of its inputs.
        """
        digest = hashlib.sha256()
        digest.update(self._walk.text(deck.text)[0].encode())
        digest.update(self.version.encode())
        digest.update(self.spiceinit.encode())
        for path in self.osdi:
            digest.update(self._walk.file(Path(path))[0].encode())
        key = digest.hexdigest()
        self.keys.add(key)
        return key

    def inputs_digest(self):
        """Digest of every key looked up so far, in sorted order."""
        return hashlib.sha256("\n".join(sorted(self.keys)).encode()).hexdigest()

    # cache entries
    def _entry(self, key):
        return self.cache / key[:2] / f"{key}.json"

    def lookup(self, key):
        """The cached record of a key, or None. An unreadable entry is a miss."""
        entry = self._entry(key)
        if not entry.is_file():
            return None
        try:
            record = json.loads(entry.read_text())
            lines = record["lines"]
            if not isinstance(lines, list) or not all(
                    isinstance(line, str) and RESULT_LINE.match(line) for line in lines):
                raise ValueError("its lines are not measurement lines")
            parse_steps("\n".join(lines), entry)
        except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError,
                MeasureError) as error:
            if entry not in self._reported:
                self._reported.add(entry)
                print(f"twigs: cache entry {entry} cannot be read ({error}); "
                      "running its deck again", file=sys.stderr)
            return None
        return record

    def store(self, key, deck, output):
        entry = self._entry(key)
        entry.parent.mkdir(parents=True, exist_ok=True)
        lines = [line for line in output.splitlines() if RESULT_LINE.match(line)]
        record = {"deck": str(deck.path), "ngspice": self.version, "lines": lines}
        temporary = entry.with_name(f"{entry.name}.tmp{os.getpid()}-{threading.get_ident()}")
        try:
            temporary.write_text(json.dumps(record))
            temporary.replace(entry)
        except BaseException:
            temporary.unlink(missing_ok=True)
            raise
        return record

    # one run
    def _ngspice(self, folder):
        """Runs deck.sp in folder; output goes to files there, so wait4 can give the time."""
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
            with self._children_lock:
                if self._stopping.is_set():
                    raise Interrupted()
                try:
                    process = subprocess.Popen([NGSPICE, "-b", "deck.sp"], cwd=folder,
                                               env=environment, stdout=out, stderr=err,
                                               stdin=subprocess.DEVNULL,
                                               start_new_session=True)
                except FileNotFoundError:
                    raise PoolError("ngspice is not on the PATH") from None
                self._children.add(process)
            try:
                _pid, status, usage = os.wait4(process.pid, 0)
            finally:
                with self._children_lock:
                    self._children.discard(process)
        process.returncode = os.waitstatus_to_exitcode(status)
        return Finished(process.returncode,
                        (folder / "ngspice.out").read_text(errors="replace"),
                        (folder / "ngspice.err").read_text(errors="replace"),
                        usage.ru_utime + usage.ru_stime)

    def _run(self, deck, folders):
        folder = folders.get()
        try:
            (folder / ".spiceinit").write_text(self.spiceinit)
            (folder / "deck.sp").write_text(deck.text)
            done = self._ngspice(folder)
            if self._stopping.is_set():
                raise Interrupted()
            output = done.stdout + "\n" + done.stderr
            if done.returncode != 0:
                raise PoolError(f"{deck.path}: ngspice failed: {failure_line(done)}")
            # the stage's own measurement checks, so that no failed run is cached
            try:
                parse_steps(output, deck.path)
                if deck.check is not None:
                    deck.check(output)
            except MeasureError as error:
                raise PoolError(str(error)) from None
            return output, done.seconds
        finally:
            folders.put(folder)

    def stop(self):
        """Stops every running ngspice of this pool, from any thread; their runs fail,
        and so does every later run of this pool."""
        self._stopped.set()
        self._stop_children()

    def _stop_children(self):
        with self._children_lock:
            self._stopping.set()
            for process in self._children:
                try:
                    os.killpg(process.pid, 9)
                except ProcessLookupError:
                    pass

    def run(self, decks, label="ngspice"):
        """Measurement lines of every deck, in order; stops at the first failure."""
        keys = [self.key(deck) for deck in decks]
        results = [None] * len(decks)
        uncached = []
        for index, key in enumerate(keys):
            cached = self.lookup(key)
            if cached is not None:
                results[index] = "\n".join(cached["lines"])
                with self._count_lock:
                    self.hits += 1
            else:
                uncached.append(index)
        if self.max_runs is not None and self.runs + len(uncached) > self.max_runs:
            raise PoolError(f"{label}: {self.runs + len(uncached)} runs would exceed --max-runs "
                            f"{self.max_runs}")
        for deck in decks:
            deck.path.parent.mkdir(parents=True, exist_ok=True)
            deck.path.write_text(deck.text)
        terminal = sys.stderr.isatty()
        if not terminal and self.progress:
            print(f"{label}: {len(uncached)} ngspice runs, {len(decks) - len(uncached)} "
                  "from the cache", file=sys.stderr, flush=True)
        if not uncached:
            return results

        # worker folders of this process only
        if self._stopped.is_set():
            raise Interrupted()
        self._stopping.clear()
        self.run_root.mkdir(parents=True, exist_ok=True)
        own = Path(tempfile.mkdtemp(prefix=f"{os.getpid()}-", dir=self.run_root))
        folders = queue.Queue()
        for worker in range(self.jobs):
            folder = own / f"worker{worker}"
            folder.mkdir()
            folders.put(folder)
        bar = tqdm(total=len(uncached), desc=label, file=sys.stderr,
                   disable=not (self.progress and terminal), leave=False)
        marks = sorted({mark for share in PROGRESS_SHARES
                        if 0 < (mark := round(share * len(uncached))) < len(uncached)})
        executor = ThreadPoolExecutor(max_workers=self.jobs)
        try:
            # Decks with the most transients go first, so that no long deck starts last
            # and holds the stage while the other workers wait.
            started = sorted(uncached, key=lambda index: -len(TRAN.findall(decks[index].text)))
            futures = {executor.submit(self._run, decks[index], folders): index
                       for index in started}
            pending = set(futures)
            while pending:
                done, pending = wait(pending, return_when=FIRST_COMPLETED)
                for future in done:
                    error = future.exception()
                    if error is not None:
                        raise error
                    index = futures[future]
                    output, seconds = future.result()
                    record = self.store(keys[index], decks[index], output)
                    results[index] = "\n".join(record["lines"])
                    with self._count_lock:
                        self.runs += 1
                        self.seconds.append((decks[index].path, seconds))
                    bar.update()
                finished = len(futures) - len(pending)
                if not terminal and self.progress and marks and finished >= marks[0]:
                    while marks and finished >= marks[0]:
                        marks.pop(0)
                    print(f"{label}: {finished} of {len(uncached)} runs done",
                          file=sys.stderr, flush=True)
        except BaseException:
            self._stop_children()
            executor.shutdown(wait=True, cancel_futures=True)
            raise
        finally:
            bar.close()
            executor.shutdown(wait=True)
            shutil.rmtree(own, ignore_errors=True)
        return results
