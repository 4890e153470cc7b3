# ------------------------------------------------------------------------------
# files.py  whole-file writes for the view writers
# ------------------------------------------------------------------------------

import os
from pathlib import Path


def replace_text(path, text):
    """Write through a temporary file, so a failed run leaves no partial view."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text, encoding="ascii", newline="\n")
    os.replace(partial, path)
