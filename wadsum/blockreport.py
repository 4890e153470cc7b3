# ------------------------------------------------------------------------------
# blockreport.py  wadsum blocks against kit-only runs
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

from wadsum.files import key_values, read_text, replace_text
from wadsum.gatesim import CYCLES as GATESIM_CYCLES, HELD as GATESIM_HELD, RUN as GATESIM_RUN, \
    SEED as GATESIM_SEED, WARM_UP as GATESIM_WARM_UP
from wadsum.markdown import table

COMMAND = "make block-report"
MAPPINGS = ("wadsum", "kit")
SEARCH = "_search"
MARGIN = 1.10
TIGHT = 0.85

# figure key, row label, format
ROWS = (
    ("clock_period_ns",        "Clock period (ns)",                     "{:.2f}"),
    ("worst_slack_ns",         "Least slack (ns)",                      "{:.3f}"),
    ("min_period_ns",          "Minimum period (ns)",                   "{:.3f}"),
    ("cell_area_um2",          "Cell area (um2)",                       "{:.1f}"),
    ("logic_area_um2",         "Cell area without registers (um2)",     "{:.1f}"),
    ("buffer_area_um2",        "Buffer area, clock tree excluded (um2)", "{:.1f}"),
    ("core_area_um2",          "Core area (um2)",                       "{:.1f}"),
    ("instances",              "Instances, fill excluded",              "{:.0f}"),
    ("synthesised_instances",  "Instances after synthesis",             "{:.0f}"),
    ("resized",                "Cells resized",                         "{:.0f}"),
    ("removed",                "Cells removed",                         "{:.0f}"),
    ("buffers",                "Buffers, clock tree excluded",          "{:.0f}"),
    ("wire_length_um",         "Routed wire length (um)",               "{:.0f}"),
    ("vias",                   "Vias",                                  "{:.0f}"),
    ("worst_path_ns",          "Longest register-to-register path (ns)", "{:.3f}"),
    ("power_simulated_total_uw",         "Power, total (uW)",                            "{:.1f}"),
    ("power_simulated_combinational_uw", "Power, combinational cells (uW)",              "{:.1f}"),
    ("power_total_uw",                   "Power at propagated activity, total (uW)",     "{:.1f}"),
    ("power_combinational_uw",           "Power at propagated activity, combinational (uW)", "{:.1f}"),
)
# Gate-level simulation of the routed netlist against its RTL (wadsum.gatesim)
GATESIM = ("gatesim.seed", "gatesim.held", "gatesim.cycles", "gatesim.registers", "gatesim.outputs",
           "gatesim.mismatches", "gatesim.unknown")
NUMBERS = {key for key, _, _ in ROWS if key != "worst_path_ns"} | {"abc_clock_ps"}
NO_RATIO = {"clock_period_ns", "worst_slack_ns", "buffer_area_um2", "synthesised_instances", "resized", "removed",
            "buffers"}
RUN = re.compile(r"^([a-z0-9]+)_((?:wadsum|kit)(?:_search)?)$")
STAGE = re.compile(r"^(\w+) (-?\d+(?:\.\d+)?)$")
PIN_AREA = re.compile(r"^(gate|diff)_area\.(\w+)\.(\w+)$")
COUNTS = ("net_violations", "pin_violations")
SETTING = re.compile(r"^\s*(?:export\s+)?(BLOCK_CLOCK_NS|BLOCK_CLOCK_RUN|BLOCK_SEARCH_NS|WADSUM_AREA_MODE)"
                     r"\s*:?=\s*(\S+)\s*$", re.M)


class ReportError(Exception):
    pass


# ==============================================================================
# Figures
# ==============================================================================

def run_of(path, suffix, names):
    """(design, mapping) from a file named DESIGN_MAPPING and suffix."""
    match = RUN.match(path.name.removesuffix(suffix))
    if not match or not path.name.endswith(suffix):
        raise ReportError(f"{path}: name is not {names}")
    return match


def read_figures(path):
    path = Path(path)
    match = run_of(path, ".figures", "DESIGN_MAPPING.figures or DESIGN_MAPPING_search.figures")
    figures, stages = {}, []
    for number, key, value in key_values(path, "figures file", ReportError):
        figures[key] = value
        if key.startswith("stage."):
            stage = STAGE.match(value)
            if not stage:
                raise ReportError(f"{path}:{number}: stage is not 'CELL DELAY'")
            stages.append((key, stage.group(1), float(stage.group(2))))

    for key in sorted(NUMBERS):
        if key not in figures:
            raise ReportError(f"{path}: no {key}")
        try:
            figures[key] = float(figures[key])
        except ValueError as error:
            raise ReportError(f"{path}: {key} is not a number") from error
    if abs(figures["min_period_ns"] - (figures["clock_period_ns"] - figures["worst_slack_ns"])) > 1.5e-4:
        raise ReportError(f"{path}: min_period_ns is not clock_period_ns less worst_slack_ns")
    if abs(figures["abc_clock_ps"] - 1000 * figures["clock_period_ns"]) > 0.5:
        raise ReportError(f"{path}: synthesis targeted {figures['abc_clock_ps']:.0f} ps, "
                          f"but the run was timed at {figures['clock_period_ns']:.4f} ns")
    for key in GATESIM:
        if key not in figures:
            raise ReportError(f"{path}: no {key}")
    for key, value in figures.items():
        if key.startswith(("count.", "gatesim.")):
            if not value.isdigit():
                raise ReportError(f"{path}: {key} is not a count")
            figures[key] = int(value)
    if figures["gatesim.mismatches"] or figures["gatesim.unknown"]:
        raise ReportError(f"{path}: the gate-level simulation gave {figures['gatesim.mismatches']} mismatches "
                          f"and {figures['gatesim.unknown']} unknown register bits")
    if figures["gatesim.registers"] == 0:
        raise ReportError(f"{path}: the gate-level simulation compared no register")
    ran = (figures["gatesim.seed"], figures["gatesim.held"], figures["gatesim.cycles"])
    if ran != (GATESIM_SEED, GATESIM_HELD, GATESIM_CYCLES):
        raise ReportError(f"{path}: the gate-level simulation ran {ran[1]} held and {ran[2]} random cycles with "
                          f"seed {ran[0]}, not {GATESIM_HELD} and {GATESIM_CYCLES} with seed {GATESIM_SEED}")
    if not stages:
        raise ReportError(f"{path}: no stage of the path of least slack")
    figures["stages"] = [(cell, delay) for _, cell, delay in sorted(stages)]
    figures["worst_path_ns"] = longest(path, figures.get("register_paths_ns"))

    design, mapping = match.groups()
    placed = sum(value for key, value in figures.items() if key.startswith("count."))
    if mapping.startswith("wadsum") and placed == 0:
        raise ReportError(f"{path}: a wadsum run with no wadsum cell")
    if mapping.startswith("kit") and placed > 0:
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
        figures["source"] = str(path)
        runs[design, mapping] = figures
    if not runs:
        raise ReportError("no figures given")
    return runs


# ==============================================================================
# Antennas
# ==============================================================================

def layer_areas(path, number, text):
    words = text.split()
    if not words or len(words) % 2:
        raise ReportError(f"{path}:{number}: areas are not 'LAYER AREA' pairs")
    areas = {}
    for layer, value in zip(words[::2], words[1::2]):
        try:
            area = float(value)
        except ValueError as error:
            raise ReportError(f"{path}:{number}: area {value} on {layer} is not a number") from error
        if not math.isfinite(area) or area <= 0:
            raise ReportError(f"{path}:{number}: area {value} on {layer} is not above zero")
        areas[layer] = area
    return areas


def read_antennas(path):
    """Antenna data and check_antennas counts from block/antennas.tcl."""
    path = Path(path)
    match = run_of(path, ".antennas", "DESIGN_MAPPING.antennas")
    values, pins = {}, {"gate": set(), "diff": set()}
    for number, key, value in key_values(path, "antennas file", ReportError):
        values[key] = value
        area = PIN_AREA.match(key)
        if area:
            kind, master, pin = area.groups()
            if value.strip() == "none":
                what = "gate" if kind == "gate" else "diffusion"
                raise ReportError(f"{path}:{number}: {master} pin {pin} has no {what} area in the routed database")
            layer_areas(path, number, value)
            pins[kind].add((master, pin))
        elif key not in ("lib", "masters", *COUNTS):
            raise ReportError(f"{path}:{number}: unknown key {key}")

    for key in COUNTS:
        if key not in values:
            raise ReportError(f"{path}: no {key}")
        if not values[key].isdigit():
            raise ReportError(f"{path}: {key} is not a count")
    masters = values.get("masters", "").split()
    if not masters:
        raise ReportError(f"{path}: no wadsum master")
    without = sorted(set(masters) - {master for kind in pins.values() for master, _ in kind})
    if without:
        raise ReportError(f"{path}: no antenna data on any pin of {', '.join(without)}")
    design, mapping = match.groups()
    return {"run": f"{design} {mapping}", "source": str(path), "masters": len(masters),
            "inputs": len(pins["gate"]), "outputs": len(pins["diff"]),
            "nets": int(values["net_violations"]), "pins": int(values["pin_violations"])}


def antenna_text(antennas):
    row = (antennas["run"], antennas["masters"], antennas["inputs"], antennas["outputs"],
           antennas["nets"], antennas["pins"])
    lines = [f"block/antennas.tcl read the wadsum masters' antenna areas from the routed database of the "
             f"{antennas['run']} run and ran `check_antennas` on it (`{antennas['source']}`).", "",
             table(("Run", "wadsum masters", "Inputs with gate area", "Outputs with diffusion area",
                    "Net violations", "Pin violations"), [row], left={0}), ""]
    if antennas["nets"] or antennas["pins"]:
        lines.append(f"The {antennas['run']} run is not clear of antenna violations: check_antennas found "
                     f"{antennas['nets']} net and {antennas['pins']} pin violations.")
    else:
        lines.append(f"Every wadsum signal pin of the {antennas['run']} run carries its antenna area, and "
                     f"check_antennas found no violation.")
    return lines + [""]


# ==============================================================================
# Clocks
# ==============================================================================

def clock_for(min_period):
    """The minimum period plus 10 %, rounded up to 10 ps."""
    return math.ceil(round(min_period * MARGIN * 100, 6)) / 100


def read_clock(design, folder):
    """Clock settings of a block, from its config.mk and clock.mk."""
    settings = {}
    for name in ("config.mk", "clock.mk"):
        settings.update(SETTING.findall(read_text(Path(folder) / name, "block configuration", ReportError)))
    for key in ("BLOCK_CLOCK_NS", "BLOCK_CLOCK_RUN", "BLOCK_SEARCH_NS"):
        if key not in settings:
            raise ReportError(f"{folder}: no {key}")
    try:
        clock, search = float(settings["BLOCK_CLOCK_NS"]), float(settings["BLOCK_SEARCH_NS"])
    except ValueError as error:
        raise ReportError(f"{folder}: a clock setting is not a number") from error

    area_mode = settings.get("WADSUM_AREA_MODE") == "1"
    expected = "wadsum" if area_mode else "kit"
    if settings["BLOCK_CLOCK_RUN"] != expected:
        mode = "an area-mode pair" if area_mode else "a pair through the fragment"
        raise ReportError(f"{folder}: the clock of {mode} is set by the {expected} run, "
                          f"not by the {settings['BLOCK_CLOCK_RUN']} run")
    return {"design": design, "clock": clock, "search": search, "run": expected, "area_mode": area_mode}


def check_clocks(design, clock, runs):
    """Both runs of the pair at its clock, and that clock the setting run's
    minimum period plus 10 %, from a search run that misses a tighter clock."""
    for mapping in MAPPINGS:
        period = runs[design, mapping]["clock_period_ns"]
        if abs(period - clock["clock"]) > 1e-6:
            raise ReportError(f"{design} {mapping} ran at {period:.4f} ns, "
                              f"but its configuration sets {clock['clock']:.2f} ns")
    name = clock["run"] + SEARCH
    if (design, name) not in runs:
        raise ReportError(f"{design}: no {name} run, which sets the clock")
    setter = runs[design, name]
    if abs(setter["clock_period_ns"] - clock["search"]) > 1e-6:
        raise ReportError(f"{design} {name} ran at {setter['clock_period_ns']:.4f} ns, "
                          f"but BLOCK_SEARCH_NS is {clock['search']:.2f} ns")
    if clock["search"] > TIGHT * setter["min_period_ns"] + 1e-9:
        raise ReportError(f"{design} {name} at {clock['search']:.2f} ns is not 15 % under the "
                          f"{setter['min_period_ns']:.4f} ns it reached, so it has not pressed the flow "
                          f"for the minimum period; lower BLOCK_SEARCH_NS")
    if setter.get("path_ends") != "register register":
        raise ReportError(f"{design} {name}: the path of least slack does not run from register "
                          f"to register ({setter.get('path_ends', 'not given')}), so its minimum period "
                          f"cannot set the clock")
    rule = clock_for(setter["min_period_ns"])
    if abs(clock["clock"] - rule) > 1e-6:
        raise ReportError(f"{design}: clock {clock['clock']:.2f} ns is not the {name} run's minimum "
                          f"period {setter['min_period_ns']:.4f} ns plus 10 % ({rule:.2f} ns); set "
                          f"{rule:.2f} in block/{design}/clock.mk and run make kit-reference")


# ==============================================================================
# Report
# ==============================================================================

def ratio(wadsum, kit):
    if kit == 0:
        raise ReportError("a kit-only figure is zero, so no ratio can be given")
    return f"{wadsum / kit:.2f}"


def verdict(clock, wadsum, kit):
    """Whether the pair holds, with the reasons where it does not."""
    misses = []
    if kit["worst_slack_ns"] < 0:
        misses.append(f"kit-only misses its clock by {-kit['worst_slack_ns']:.3f} ns")
    if wadsum["worst_slack_ns"] < 0:
        misses.append(f"wadsum misses the clock by {-wadsum['worst_slack_ns']:.3f} ns")
    if wadsum["cell_area_um2"] >= kit["cell_area_um2"]:
        misses.append(f"wadsum cell area {wadsum['cell_area_um2']:.1f} um2 is not under "
                      f"{kit['cell_area_um2']:.1f} um2")
    if clock["area_mode"] and wadsum["power_simulated_total_uw"] >= kit["power_simulated_total_uw"]:
        misses.append(f"wadsum power {wadsum['power_simulated_total_uw']:.1f} uW is not under "
                      f"{kit['power_simulated_total_uw']:.1f} uW")
    return misses


def stage_text(stages):
    return ", ".join(f"{cell.removeprefix('sg13g2_')} {delay:.3f}" for cell, delay in stages)


def kit_story(design, kit):
    return (f"In the kit-only run of {design}, synthesis gave {kit['synthesised_instances']:.0f} kit "
            f"instances, with every adder spread over kit gates, as the kit has no adder cell. The flow "
            f"then resized {kit['resized']:.0f} of them and removed {kit['removed']:.0f}, and the routed "
            f"block holds {kit['buffers']:.0f} buffers ({kit['buffer_area_um2']:.1f} um2) outside the clock "
            f"tree. Its path of least slack passes {len(kit['stages'])} stages: {stage_text(kit['stages'])} ns.")


def comparison(design, runs):
    wadsum, kit = runs[design, "wadsum"], runs[design, "kit"]
    rows = [(label, form.format(wadsum[key]), form.format(kit[key]),
             "" if key in NO_RATIO else ratio(wadsum[key], kit[key]))
            for key, label, form in ROWS]
    return table(("Figure", "wadsum", "Kit only", "wadsum / kit"), rows, left={0})


def path_table(design, runs):
    rows = []
    for mapping in MAPPINGS:
        for number, (cell, delay) in enumerate(runs[design, mapping]["stages"], 1):
            rows.append((f"{design} {mapping}", number, cell, f"{delay:.3f}"))
    return table(("Run", "Stage", "Cell", "Delay (ns)"), rows, left={0, 2})


def render(runs, clocks, antennas):
    pairs = sorted(design for design in clocks if all((design, m) in runs for m in MAPPINGS))
    missing = sorted(set(clocks) - set(pairs))
    if missing:
        raise ReportError(f"no wadsum and kit-only pair for {', '.join(missing)}")
    if not pairs:
        raise ReportError("no design has both a wadsum and a kit-only run")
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
        "OpenROAD-flow-scripts on the ihp-sg13g2 platform. The wadsum run includes "
        "block/wadsum.mk as a user's design does. The kit-only run is the platform as it ships, "
        "and it reads no wadsum file. Its figures are stored in block/reference/ by "
        "`make kit-reference` with a digest of its inputs, and are not routed again for this report.",
        "",
        "The two runs of a pair do not hold the same adders in other cells. ABC and the resizer "
        "restructure kit gates across adder bits, while a wadsum cell stays whole. A pair through "
        "the fragment keeps the platform's adder architecture and runs at the kit-only run's "
        "minimum period plus 10 %, where the wadsum run must meet the clock with less cell area. "
        "A pair in the area mode maps adders to ripple chains of wadsum cells and runs at the "
        "wadsum run's minimum period plus 10 %, where it is judged on cell area and power. The "
        "minimum period comes from a search run of the same flow at BLOCK_SEARCH_NS in the block's "
        "config.mk, at least 15 % under the period the run reaches, so synthesis and the resizer work "
        "against a clock they cannot meet. Each clock is rounded up to 10 ps and written in the block's "
        "clock.mk with the run that sets it. A kit-only search run is stored like the kit-only run.",
        "",
        "The figures are read by block/figures.tcl from each run's 6_final.odb with its "
        "6_final.spef, at the typical corner (typ_1p20V_25C). Cell area leaves out fill cells. "
        "The minimum period is the clock period less the least setup slack, taken only where the path of "
        "least slack runs from register to register, since the port delays scale with the clock. The longest "
        "register-to-register path runs from the launching register's clock pin, so it holds "
        "clock to Q but not the clock tree's insertion delay.",
        "",
        "Power is OpenSTA's report with the activity of every pin read from a simulation of the routed "
        "netlist (wadsum.gatesim). Icarus Verilog runs the netlist's 6_final.v beside the block's RTL at "
        f"the block's clock with seed {GATESIM_SEED}. After {GATESIM_WARM_UP} cycles that are not compared, "
        f"{GATESIM_HELD} cycles hold the inputs in runs of {GATESIM_RUN}, so that an accumulator climbs "
        f"to its upper bits, and then {GATESIM_CYCLES} cycles give every data input a random value. The "
        "activity is recorded over those random cycles alone. They include mac8's clear, so mac8 clears its "
        "accumulator on about half of them. Kit cells take the platform's Verilog model "
        "(platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v), with 10 ps from clock to Q so that no register "
        "races the clock tree, and wadsum cells take verilog/wadsum.v. The simulation has no other delay, "
        "so the activity leaves out glitches, and a timed simulation could only add toggles to it. "
        "reports/activity_power.md compares the method with ngspice on one full adder. Every register "
        "and every output bit must equal the RTL's a quarter period after each clock edge, with no unknown "
        "level, every register must take both levels, and no two registers may hold the same level on "
        "every cycle, or the run fails. The propagated figure beside it is OpenSTA's estimate with every "
        "data input toggling on half of the clock cycles and that activity carried through the gates "
        "without simulation. Through chains of full adders and XOR gates that estimate strays far from "
        "simulated activity, so it is given for reference only.",
        "",
        "## 2 Pairs",
        "",
        "The following table gives each pair at its clock.",
        "",
    ]
    rows = []
    for design in pairs:
        clock, wadsum, kit = clocks[design], runs[design, "wadsum"], runs[design, "kit"]
        misses = verdict(clock, wadsum, kit)
        rows.append((design, "area mode" if clock["area_mode"] else "fragment", f"{clock['clock']:.2f}",
                     f"{'kit-only' if clock['run'] == 'kit' else 'wadsum'} search at {clock['search']:.2f} ns, "
                     f"{runs[design, clock['run'] + SEARCH]['min_period_ns']:.3f} ns", f"{wadsum['worst_slack_ns']:.3f}",
                     f"{kit['worst_slack_ns']:.3f}", ratio(wadsum["cell_area_um2"], kit["cell_area_um2"]),
                     ratio(wadsum["power_simulated_total_uw"], kit["power_simulated_total_uw"]),
                     "holds" if not misses else "missed: " + "; ".join(misses)))
    out += [table(("Block", "Mapping", "Clock (ns)", "Set by, minimum period", "wadsum slack (ns)",
                   "Kit-only slack (ns)", "Cell area ratio", "Power ratio", "Result"), rows, left={0, 1, 3, 8}),
            ""]

    section = 3
    for design in pairs:
        out += [f"## {section} {design}", "",
                f"The following table sets the wadsum run of {design} beside its kit-only run.",
                "", comparison(design, runs), "",
                "The path of least slack of each run is given below, one stage per cell output, "
                "each with its delay from the previous output, wire included.", "",
                path_table(design, runs), "", kit_story(design, runs[design, "kit"]), ""]
        section += 1

    out += [f"## {section} wadsum cells placed", "",
            "The following table counts the wadsum instances in each routed block.", ""]
    rows = [(f"{design} {mapping}", *(runs[design, mapping].get(f"count.{cell}", 0) for cell in cells))
            for design, mapping in sorted(runs)]
    out += [table(("Run", *cells), rows, left={0}), ""]
    section += 1

    out += [f"## {section} Gate-level simulation", "",
            "The following table gives the gate-level simulation of each run against its RTL.", ""]
    rows = [(f"{design} {mapping}", *(runs[design, mapping][key] for key in GATESIM))
            for design, mapping in sorted(runs)]
    out += [table(("Run", "Seed", "Held cycles", "Random cycles", "Registers", "Output bits", "Mismatches",
                   "Unknown"), rows, left={0}),
            "", "Every run agrees with its RTL on every register and output bit, with no unknown level.", ""]
    section += 1

    out += [f"## {section} Antennas", "", *antenna_text(antennas)]
    section += 1

    out += [f"## {section} Runs", "",
            f"Every figure above comes from one invocation of `{COMMAND}` on the runs below.", ""]
    rows = [(f"{design} {mapping}", f"`{runs[design, mapping]['source']}`") for design, mapping in sorted(runs)]
    out += [table(("Run", "Figures"), rows, left={0, 1}), ""]
    return "\n".join(out)


def pair_setting(text):
    design, separator, path = text.partition("=")
    if not separator or not design or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not DESIGN=FOLDER")
    return design, path


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the block comparison report.")
    parser.add_argument("--out", required=True)
    parser.add_argument("--pair", action="append", type=pair_setting, default=[],
                        help="DESIGN=block/DESIGN, the folder of a pair's config.mk and clock.mk")
    parser.add_argument("--antennas", help="DESIGN_MAPPING.antennas file from block/antennas.tcl")
    parser.add_argument("figures", nargs="+", help="DESIGN_MAPPING.figures files from block/figures.tcl")
    args = parser.parse_args(argv)

    try:
        if not args.pair:
            raise ReportError("no pair is given with --pair")
        if not args.antennas:
            raise ReportError("no antennas file is given with --antennas")
        clocks = {design: read_clock(design, path) for design, path in args.pair}
        runs = collect(args.figures)
        for design, clock in clocks.items():
            if all((design, mapping) in runs for mapping in MAPPINGS):
                check_clocks(design, clock, runs)
        text = render(runs, clocks, read_antennas(args.antennas))
    except ReportError as error:
        print(f"blockreport: {error}", file=sys.stderr)
        return 1
    replace_text(args.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
