# ---------------------------------------------------------------------------
# files.py   Generated files written whole or not at all
# ---------------------------------------------------------------------------

import os
import tempfile
import tomllib
from pathlib import Path


def read_toml(path, what, error=ValueError):
    """A TOML file's tables; an unreadable or garbled file raises error."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as failure:
        raise error(f"{path}: unreadable {what} ({failure.strerror})") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: garbled {what} ({failure})") from None


def write_whole(out, text):
    """Write text to out through a temporary file in the same folder, so a
    failed run leaves the old file, or none, and no partial one."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, out)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return out
