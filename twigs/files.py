# ----------------------------------------------------------------------------
# files.py: whole-file writes
# ----------------------------------------------------------------------------

import os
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
