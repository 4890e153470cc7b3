# ------------------------------------------------------------------------------
# sites.py  cell widths in sites against the locked area goals
# ------------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from wadsum.layers import BOUNDARY

SITE_UM = 0.48
GOAL = re.compile(r"^\s*(\w+)\.width_um\s*/\s*0\.48\s*$")


class SitesError(Exception):
    pass


def goal_limits(limits_path):
    """Maximum sites per cell from the goals written as CELL.width_um / 0.48."""
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SitesError(f"{limits_path}: {error}") from error
    maxima = {}
    for goal in limits.get("goal", []):
        match = GOAL.match(goal.get("value", ""))
        if match:
            if "max" not in goal:
                raise SitesError(f"goal {goal.get('figure')} has no max")
            maxima[match.group(1)] = goal["max"]
    if not maxima:
        raise SitesError(f"{limits_path}: no width goal found")
    return maxima


def cell_sites(gds_path, cell):
    path = Path(gds_path)
    if not path.is_file():
        raise SitesError(f"{cell}: there is no {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SitesError(f"{cell}: {path} cannot be read ({error})") from error
    top = layout.cell(cell)
    if top is None:
        raise SitesError(f"{cell}: {path} has no cell {cell}")
    index = layout.find_layer(*BOUNDARY)
    if index is None or top.shapes(index).is_empty():
        raise SitesError(f"{cell}: no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    width = top.bbox_per_layer(index).width() * layout.dbu
    sites = width / SITE_UM
    if abs(sites - round(sites)) > 1e-6:
        raise SitesError(f"{cell}: width {width:.3f} um is not a whole number of sites")
    return round(sites)


def judge(cells, maxima):
    """Rows of (cell, sites, goal, within) with sites given per cell."""
    rows = []
    for cell, sites in sorted(cells.items()):
        if cell not in maxima:
            raise SitesError(f"{cell}: no width goal in the limits")
        rows.append((cell, sites, maxima[cell], sites <= maxima[cell]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wadsum.sites")
    parser.add_argument("--limits", required=True)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    try:
        maxima = goal_limits(args.limits)
        cells = {Path(path).stem: cell_sites(path, Path(path).stem) for path in args.gds}
        rows = judge(cells, maxima)
    except SitesError as error:
        print(f"sites: {error}", file=sys.stderr)
        return 1

    for cell, sites, goal, within in rows:
        verdict = "within" if within else "over"
        print(f"{cell:<16} {sites:>3} sites  goal {goal:>3}  {verdict}")
    return 0 if all(row[3] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
