"""Shared by the view writers: atomic writes and the generated-file header."""
import os
import threading
from pathlib import Path


def write_atomic(path: Path, text: str) -> Path:
    """Write via a temporary file and rename: never a half-written file, and two writers
    (processes or threads) never interleave."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    tmp.replace(path)
    return path
