import math
import os
from contextlib import contextmanager
from pathlib import Path

import numpy as np


@contextmanager
def replacing(path):
    """A temporary path that replaces path by a rename once the block succeeds, so that a failed or
    stopped write leaves the previous file whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    try:
        yield temporary
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def write_file(path, text):
    with replacing(path) as temporary:
        temporary.write_text(text)
    return Path(path)


def plain(value):
    """JSON form of a numpy number; a value that is not finite is written as null."""
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    if isinstance(value, float) and not math.isfinite(value):
        return None
    raise TypeError(f"cannot write {type(value)}")
