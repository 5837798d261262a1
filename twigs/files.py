# ----------------------------------------------------------------------------
# files.py: whole-file writes and tool runs
# ----------------------------------------------------------------------------

import contextlib
import fcntl
import os
import signal
import subprocess
import tempfile
from pathlib import Path


def write_atomic(path, text):
    """Writes text or bytes through a temporary name of this process, so concurrent runs
    never mix."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "wb" if isinstance(text, bytes) else "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


@contextlib.contextmanager
def folder_lock(path):
    """Holds an exclusive lock on the folder of path, so that two processes that read,
    change and write one file there do so one after the other."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = os.open(path.parent, os.O_RDONLY)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield
    finally:
        os.close(handle)


def run_group(command, folder, environment):
    """Exit status and output of a tool run in a process group of its own; OSError where
    it cannot start.

    A tool's own children (yosys-abc under Yosys) would keep the pipes open after the
    tool alone was stopped, so an interrupt stops the whole group.
    """
    process = subprocess.Popen(command, cwd=folder, env=environment, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               start_new_session=True)
    with process:
        try:
            output, _ = process.communicate()
        except BaseException:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            process.communicate()
            raise
    return process.returncode, output
