# ------------------------------------------------------------------------------
# blockcells.py  row cells present in a synthesised netlist
# ------------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path


class NetlistError(Exception):
    pass


# ==============================================================================
# Netlist
# ==============================================================================

MODULE   = re.compile(r"^\s*module\s+(\S+?)\s*\(", re.M)
INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule", "always"}


def instance_counts(text):
    """Cell type counts of a flat structural netlist, as Yosys writes it."""
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module, found {len(modules)}")
    if "endmodule" not in text:
        raise NetlistError("the module has no endmodule")
    counts = Counter(cell for cell, _ in INSTANCE.findall(text) if cell not in KEYWORDS)
    if not counts:
        raise NetlistError("the module has no cell instances")
    return counts


def library_cells(config):
    try:
        with open(config, "rb") as stream:
            cells = tomllib.load(stream)["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise NetlistError(f"{config}: no [library] cells ({error})") from error
    if not cells:
        raise NetlistError(f"{config}: [library] cells is empty")
    return cells


def missing_cells(counts, cells):
    return [cell for cell in cells if counts.get(cell, 0) == 0]


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Fail unless a netlist holds every row cell.")
    parser.add_argument("--config", required=True, help="signoff configuration naming the row cells")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)

    try:
        cells = library_cells(args.config)
        counts = instance_counts(Path(args.netlist).read_text())
    except (OSError, NetlistError) as error:
        print(f"blockcells: {error}", file=sys.stderr)
        return 1

    for cell in cells:
        print(f"{cell:<16} {counts.get(cell, 0):>4}")
    missing = missing_cells(counts, cells)
    if missing:
        print(f"blockcells: {args.netlist} has no instance of {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
