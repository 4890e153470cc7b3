# ------------------------------------------------------------------------------
# blockreport.py  wadsum blocks against kit-only runs
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from wadsum.files import replace_text
from wadsum.markdown import table

COMMAND = "make block-report"
RESULTS = "build/block/results/ihp-sg13g2"
MAPPINGS = ("wadsum", "kit")

# figure key, row label, format
ROWS = (
    ("cell_area_um2",          "Cell area (um2)",                       "{:.1f}"),
    ("logic_area_um2",         "Cell area without registers (um2)",     "{:.1f}"),
    ("core_area_um2",          "Core area (um2)",                       "{:.1f}"),
    ("instances",              "Instances, fill excluded",              "{:.0f}"),
    ("wire_length_um",         "Routed wire length (um)",               "{:.0f}"),
    ("vias",                   "Vias",                                  "{:.0f}"),
    ("worst_path_ns",          "Worst register-to-register path (ns)",  "{:.3f}"),
    ("power_total_uw",         "Power, total (uW)",                     "{:.1f}"),
    ("power_combinational_uw", "Power, combinational cells (uW)",       "{:.1f}"),
)
NUMBERS = {key for key, _, _ in ROWS if key != "worst_path_ns"} | {"clock_period_ns"}
LINE = re.compile(r"^([\w.]+) = (.*)$")
RUN = re.compile(r"^([a-z0-9]+)_(wadsum|kit)$")


class ReportError(Exception):
    pass


# ==============================================================================
# Figures
# ==============================================================================

def read_figures(path):
    path = Path(path)
    match = RUN.match(path.stem)
    if not match:
        raise ReportError(f"{path}: name is not DESIGN_MAPPING.figures")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error

    figures = {}
    for number, line in enumerate(lines, 1):
        parsed = LINE.match(line)
        if not parsed:
            raise ReportError(f"{path}:{number}: cannot read '{line}'")
        key, value = parsed.groups()
        if key in figures:
            raise ReportError(f"{path}:{number}: {key} given twice")
        figures[key] = value

    for key in sorted(NUMBERS):
        if key not in figures:
            raise ReportError(f"{path}: no {key}")
        try:
            figures[key] = float(figures[key])
        except ValueError as error:
            raise ReportError(f"{path}: {key} is not a number") from error
    for key, value in figures.items():
        if key.startswith("count."):
            if not value.isdigit():
                raise ReportError(f"{path}: {key} is not a count")
            figures[key] = int(value)
    figures["worst_path_ns"] = longest(path, figures.get("register_paths_ns"))

    design, mapping = match.groups()
    placed = sum(value for key, value in figures.items() if key.startswith("count."))
    if mapping == "wadsum" and placed == 0:
        raise ReportError(f"{path}: a wadsum run with no wadsum cell")
    if mapping == "kit" and placed > 0:
        raise ReportError(f"{path}: a kit-only run with {placed} wadsum cells")
    return design, mapping, figures


def longest(path, text):
    if text is None:
        raise ReportError(f"{path}: no register_paths_ns")
    try:
        delays = [float(value) for value in text.split()]
    except ValueError as error:
        raise ReportError(f"{path}: register_paths_ns is not a list of numbers") from error
    if not delays:
        raise ReportError(f"{path}: register_paths_ns is empty")
    return max(delays)


def collect(paths):
    runs = {}
    for path in paths:
        design, mapping, figures = read_figures(path)
        if (design, mapping) in runs:
            raise ReportError(f"{design} {mapping} is given twice")
        runs[design, mapping] = figures
    if not runs:
        raise ReportError("no figures given")
    periods = {figures["clock_period_ns"] for figures in runs.values()}
    if len(periods) != 1:
        raise ReportError(f"runs differ in clock period: {sorted(periods)}")
    return runs


# ==============================================================================
# Report
# ==============================================================================

def ratio(wadsum, kit):
    if kit == 0:
        raise ReportError("a kit-only figure is zero, so no ratio can be given")
    return f"{wadsum / kit:.2f}"


def comparison(design, runs):
    wadsum, kit = runs[design, "wadsum"], runs[design, "kit"]
    rows = [(label, form.format(wadsum[key]), form.format(kit[key]), ratio(wadsum[key], kit[key]))
            for key, label, form in ROWS]
    return table(("Figure", "wadsum", "Kit only", "wadsum / kit"), rows, left={0})


def render(runs):
    pairs = sorted({design for design, _ in runs if all((design, m) in runs for m in MAPPINGS)})
    if not pairs:
        raise ReportError("no design has both a wadsum and a kit-only run")
    period = next(iter(runs.values()))["clock_period_ns"]
    cells = sorted({key[len("count."):] for figures in runs.values() for key in figures
                    if key.startswith("count.")})

    out = [
        f"<!-- generated by {COMMAND} (python -m wadsum.blockreport); rerun it rather than editing this file -->",
        "",
        "# wadsum blocks against kit-only runs",
        "",
        "## 1 Design",
        "",
        "Each block registers its inputs and outputs with kit flip-flops and runs through "
        "OpenROAD-flow-scripts on the ihp-sg13g2 platform. The wadsum run maps adders with "
        "block/techmap onto wadsum cells, and the kit-only run maps the same adders onto kit "
        "gates. The figures are read by block/figures.tcl from each run's "
        "6_final.odb with its 6_final.spef, at the typical corner (typ_1p20V_25C) and a clock "
        f"period of {period:.1f} ns. Cell area leaves out fill cells. The worst path runs from "
        "the launching register's clock pin to the capturing register's data pin, so it "
        "holds clock to Q but not the clock tree's insertion delay, and it is the longest "
        "of the paths to each register rather than the one of least slack. Power is OpenSTA's "
        "report with every data input toggling on half of the clock cycles.",
        "",
        "Both runs share the techmap's adder structure. Its slots become wadsum cells in the "
        "wadsum run (block/techmap/wadsum_cells.v) and kit gates in the kit-only run "
        "(block/techmap/kit_cells.v), so the comparison is of the cells alone. ABC and the "
        "resizer treat those kit gates as they treat any other logic.",
        "",
    ]

    section = 2
    for design in pairs:
        out += [f"## {section} {design}", "",
                f"The following table sets the wadsum run of {design} beside its kit-only run.",
                "", comparison(design, runs), ""]
        section += 1

    out += [f"## {section} wadsum cells placed", "",
            "The following table counts the wadsum instances in each routed block.", ""]
    rows = [(f"{design} {mapping}", *(runs[design, mapping].get(f"count.{cell}", 0) for cell in cells))
            for design, mapping in sorted(runs)]
    out += [table(("Run", *cells), rows, left={0}), ""]
    section += 1

    out += [f"## {section} Runs", "",
            f"Every figure above comes from one invocation of `{COMMAND}` on the runs below.", ""]
    rows = [(f"{design} {mapping}", f"`{RESULTS}/{design}/{mapping}`") for design, mapping in sorted(runs)]
    out += [table(("Run", "Results"), rows, left={0, 1}), ""]
    return "\n".join(out)


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the block comparison report.")
    parser.add_argument("--out", required=True)
    parser.add_argument("figures", nargs="+", help="DESIGN_MAPPING.figures files from block/figures.tcl")
    args = parser.parse_args(argv)

    try:
        text = render(collect(args.figures))
    except ReportError as error:
        print(f"blockreport: {error}", file=sys.stderr)
        return 1
    replace_text(args.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
