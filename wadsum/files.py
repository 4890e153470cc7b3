# ------------------------------------------------------------------------------
# files.py  whole-file reads and writes
# ------------------------------------------------------------------------------

import os
import re
from pathlib import Path

LINE = re.compile(r"^([\w.]+) = (.*)$")


def replace_text(path, text):
    """Write through a temporary file, so a failed run leaves no partial view."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text, encoding="ascii", newline="\n")
    os.replace(partial, path)


def read_text(path, kind, error):
    """Whole text of an input file; any failure is raised as error, naming the kind."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such {kind}") from None
    except IsADirectoryError:
        raise error(f"{path}: {kind} is a folder") from None
    except UnicodeDecodeError:
        raise error(f"{path}: {kind} is not text") from None
    except OSError as failure:
        raise error(f"{path}: cannot read {kind}: {failure.strerror}") from None


def key_values(path, kind, error):
    """(line number, key, value) of each 'key = value' line; comment lines are skipped."""
    found, seen = [], set()
    for number, line in enumerate(read_text(path, kind, error).splitlines(), 1):
        if line.startswith("#"):
            continue
        parsed = LINE.match(line)
        if not parsed:
            raise error(f"{path}:{number}: cannot read '{line}'")
        key, value = parsed.groups()
        if key in seen:
            raise error(f"{path}:{number}: {key} given twice")
        seen.add(key)
        found.append((number, key, value))
    return found
