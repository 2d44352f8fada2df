# ---------------------------------------------------------------------------
# files.py   Generated files written whole or not at all
# ---------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path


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
