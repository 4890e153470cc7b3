# ------------------------------------------------------------------------------
# area.py  cell widths against their kit mappings
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from wadsum import catalogue
from wadsum.files import read_text, replace_text
from wadsum.liberty import MACRO, SIZE
from wadsum.markdown import table
from wadsum.verilog import VerilogError, verilog_function

GENERATOR = "wadsum.area"

SITE_WIDTH_NM = 480
ROW_HEIGHT_NM = 3780

# Published designs of the same topology
# The second paper's text copy gives no transistor counts, so it names the design only.
FIRST_PAPER  = "Performance and Power Consumption Analysis of Full Adders Designed in 32nm Technology"
SECOND_PAPER = "Performance Comparison of 1-bit Full Adders using 180 nm CMOS Technology"

PUBLISHED = {
    "fa_mirror_x1": (("CMOS", 28), "CMOS FA (FA6)"),
    "fa_mirror_x2": (("CMOS", 28), "CMOS FA (FA6)"),
    "fa_cd1_x1":    (("CD1", 17),  None),
    "fa_ab1_x1":    (("AB1 / TFA", 16), "TFA (FA5)"),
}


class AreaError(Exception):
    pass


@dataclass
class Mapping:
    cells: Counter
    sites: int


@dataclass
class Row:
    cell:    str
    sites:   int
    mapping: Mapping

    @property
    def ratio(self):
        return self.sites / self.mapping.sites

    @property
    def smaller(self):
        return self.sites < self.mapping.sites


# ==============================================================================
# Files
# ==============================================================================

def read_file(path, kind):
    return read_text(path, kind, AreaError)


def shown(path):
    """Path as written in the report, with the kit root as $PDK_ROOT."""
    text = str(path)
    root = os.environ.get("PDK_ROOT", "").rstrip("/")
    if root and text.startswith(root + "/"):
        return "$PDK_ROOT" + text[len(root):]
    return text


# ==============================================================================
# LEF sizes
# ==============================================================================

def nanometres(text, where):
    try:
        value = float(text)
    except ValueError:
        raise AreaError(f"{where}: SIZE value {text!r} is not a number")
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm <= 0:
        raise AreaError(f"{where}: SIZE value {text} is not a positive whole number of nm")
    return nm


def macro_sizes(path, kind):
    text = read_file(path, kind)
    sizes = {}
    for match in MACRO.finditer(text):
        name = match.group(1)
        where = f"{path}: macro {name}"
        found = SIZE.findall(match.group(2))
        if len(found) != 1:
            raise AreaError(f"{where}: {len(found)} SIZE statements, expected one")
        if name in sizes:
            raise AreaError(f"{where}: given twice")
        width, height = found[0]
        sizes[name] = (nanometres(width, where), nanometres(height, where))
    if not sizes:
        raise AreaError(f"{path}: no MACRO with a SIZE, not a readable {kind}")
    return sizes


def sites(sizes, name, path):
    if name not in sizes:
        raise AreaError(f"{name} is not a macro of {path}")
    width, height = sizes[name]
    if height != ROW_HEIGHT_NM or width % SITE_WIDTH_NM:
        raise AreaError(f"{path}: macro {name} is {width / 1000:g} x {height / 1000:g} um, "
                        f"not whole {SITE_WIDTH_NM / 1000:g} x {ROW_HEIGHT_NM / 1000:g} um sites")
    return width // SITE_WIDTH_NM


# ==============================================================================
# Kit Liberty
# ==============================================================================

LIBRARY  = re.compile(r"^\s*library\s*\(\s*([^)\s]+)\s*\)\s*\{", re.M)
REVISION = re.compile(r'^\s*revision\s*:\s*"\$?(?:Revision:)?\s*([^"$]*?)\s*\$?"\s*;', re.M)


def liberty_revision(path):
    text = read_file(path, "kit Liberty file")
    library = LIBRARY.search(text)
    if library is None:
        raise AreaError(f"{path}: no library group, not a Liberty file")
    revision = REVISION.search(text, library.end())
    if revision is None or not revision.group(1):
        raise AreaError(f"{path}: library {library.group(1)} states no revision")
    return library.group(1), revision.group(1)


# ==============================================================================
# Yosys
# ==============================================================================

def run(command, where, cwd=None):
    # TMPDIR is set to /tmp because abc hangs under a long temporary path.
    environment = {**os.environ, "TMPDIR": "/tmp"}
    try:
        return subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise AreaError(f"{where}: {command[0]} not found")


def yosys_version(yosys):
    result = run([yosys, "-V"], "Yosys version")
    match = re.match(r"Yosys\s+(\S+)", result.stdout.strip())
    if result.returncode != 0 or match is None:
        raise AreaError(f"{yosys} -V gave no Yosys version: {last_line(result)}")
    return match.group(1)


def last_line(result):
    lines = [line for line in (result.stderr + result.stdout).splitlines() if line.strip()]
    errors = [line for line in lines if line.startswith("ERROR")]
    return (errors or lines or ["no output"])[-1].strip()


def module_text(cell):
    where = f"catalogue cell {cell.name}"
    ports = [f"input {name}" for name in cell.inputs] + [f"output {name}" for name in cell.outputs]
    lines = [f"module {cell.name} ({', '.join(ports)});"]
    for output, function in cell.outputs.items():
        try:
            lines.append(f"  assign {output} = {verilog_function(function, cell.inputs, where)};")
        except VerilogError as error:
            raise AreaError(str(error))
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def kit_cells(text, cell, where):
    """Kit cells of one module in a Yosys JSON netlist."""
    try:
        netlist = json.loads(text)
    except json.JSONDecodeError as error:
        raise AreaError(f"{where}: Yosys netlist is not readable JSON ({error.msg} at line {error.lineno})")

    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict) or not isinstance(modules.get(cell.name), dict):
        raise AreaError(f"{where}: Yosys netlist holds no module {cell.name}")
    module = modules[cell.name]

    ports = module.get("ports")
    if not isinstance(ports, dict) or set(ports) != set(cell.inputs) | set(cell.outputs):
        found = ", ".join(sorted(ports)) if isinstance(ports, dict) else "none"
        raise AreaError(f"{where}: mapped module has ports {found}, "
                        f"expected {', '.join(sorted((*cell.inputs, *cell.outputs)))}")

    instances = module.get("cells")
    if not isinstance(instances, dict):
        raise AreaError(f"{where}: mapped module has no cell list")
    types = []
    for name, instance in instances.items():
        kind = instance.get("type") if isinstance(instance, dict) else None
        if not isinstance(kind, str) or not kind:
            raise AreaError(f"{where}: instance {name} has no cell type")
        if kind.startswith("$"):
            raise AreaError(f"{where}: instance {name} is left as {kind}, not a kit cell")
        types.append(kind)
    if not types:
        raise AreaError(f"{where}: Yosys chose no kit cells")
    return Counter(types)


def map_to_kit(cell, liberty, kit_sizes, kit_lef, yosys="yosys"):
    where = f"kit mapping of {cell.name}"
    liberty = Path(liberty).resolve()
    with tempfile.TemporaryDirectory(prefix="wadsum-area-", dir="/tmp") as folder:
        Path(folder, "function.v").write_text(module_text(cell))
        script = (f"read_verilog function.v; synth -top {cell.name}; "
                  f"abc -liberty {liberty}; write_json netlist.json")
        result = run([yosys, "-q", "-p", script], where, cwd=folder)
        if result.returncode != 0:
            raise AreaError(f"{where}: Yosys failed: {last_line(result)}")
        netlist = Path(folder, "netlist.json")
        if not netlist.is_file():
            raise AreaError(f"{where}: Yosys wrote no netlist")
        chosen = kit_cells(netlist.read_text(errors="replace"), cell, where)

    try:
        total = sum(count * sites(kit_sizes, name, kit_lef) for name, count in chosen.items())
    except AreaError as error:
        raise AreaError(f"{where}: {error}")
    return Mapping(chosen, total)


# ==============================================================================
# Comparison
# ==============================================================================

def compare(cell_sites, mappings):
    return [Row(name, cell_sites[name], mappings[name]) for name in sorted(cell_sites)]


def not_smaller(rows):
    return [row.cell for row in rows if not row.smaller]


# ==============================================================================
# Report
# ==============================================================================

def chosen_text(cells):
    return ", ".join(f"{count} x {name}" if count > 1 else name for name, count in sorted(cells.items()))


def report_text(rows, command, inputs, kit_sizes, kit_lef):
    lines = [f"<!-- generated by {command}; rerun it rather than editing this file -->", "",
             "# wadsum area against the kit mapping", "",
             "## 1 Method", "",
             "Every figure comes from one run of the command in the first line, which `make area` "
             f"calls. Each cell's width is its LEF SIZE in {SITE_WIDTH_NM / 1000:.2f} um CoreSite sites. "
             "Its kit mapping is the set of sg13g2_stdcell cells that Yosys chooses for a Verilog module "
             "written from the cell's Liberty functions in wadsum/catalogue.py, with `synth -top CELL` "
             "and then `abc -liberty` on the kit's typical Liberty. The kit sites are the LEF widths of "
             "the chosen cells, and the ratio is cell sites over kit sites.",
             "", "The inputs read are listed below.", ""]
    lines.append(table(["Input", "File", "Version read"],
                       [[name, f"`{path}`", version] for name, path, version in inputs], left={0, 1, 2}))

    # Widths
    lines += ["", "## 2 Widths", "",
              "The table below gives each cell of the LEF against the kit cells that Yosys chose for its "
              "function.", ""]
    widths = [[row.cell, str(row.sites), f"{row.sites * SITE_WIDTH_NM / 1000:.2f}",
               chosen_text(row.mapping.cells), str(row.mapping.sites), f"{row.ratio:.2f}"] for row in rows]
    lines.append(table(["Cell", "Sites", "Width (um)", "Kit cells chosen by Yosys", "Kit sites", "Ratio"],
                       widths, left={0, 3}))

    listed = not_smaller(rows)
    lines += ["", "Cells not smaller than their kit mapping: " + (", ".join(listed) if listed else "none") + "."]

    # Kit cells
    used = sorted({name for row in rows for name in row.mapping.cells})
    lines += ["", "## 3 Kit cells", "",
              f"The widths below are read from `{kit_lef}`.", ""]
    lines.append(table(["Kit cell", "Sites", "Width (um)"],
                       [[name, str(kit_sizes[name][0] // SITE_WIDTH_NM), f"{kit_sizes[name][0] / 1000:.2f}"]
                        for name in used], left={0}))

    # Functions
    lines += ["", "## 4 Functions", "",
              "Yosys was given the functions below, as written in the catalogue. The structure of a "
              "function can change the mapping that ABC finds.", ""]
    functions = []
    for row in rows:
        for output, function in catalogue.cell(row.cell).outputs.items():
            functions.append([row.cell, output, f"`{function}`"])
    lines.append(table(["Cell", "Output", "Liberty function"], functions, left={0, 1, 2}))

    # Published designs
    lines += ["", "## 5 Published designs", "",
              f"The designs below are context only, because neither paper used a node on this machine. "
              f"Transistor counts are from Table I of \"{FIRST_PAPER}\". The second paper, "
              f"\"{SECOND_PAPER}\", names its designs in Table 2, whose text copy gives no transistor "
              "count, so only the name is given.", ""]
    published = []
    for row in rows:
        first, second = PUBLISHED.get(row.cell, (None, None))
        published.append([row.cell, first[0] if first else "none", str(first[1]) if first else "none",
                          second or "none"])
    lines.append(table(["Cell", "First paper, Table I", "Transistors (Table I)", "Second paper, Table 2"],
                       published, left={0, 1, 3}))
    return "\n".join(lines) + "\n"


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="Report cell widths against their kit mappings.")
    parser.add_argument("--lef", required=True, type=Path, help="wadsum LEF")
    parser.add_argument("--liberty", required=True, type=Path, help="kit Liberty for abc, typical corner")
    parser.add_argument("--kit-lef", required=True, type=Path, help="kit LEF with the cell sizes")
    parser.add_argument("--yosys", default="yosys", help="Yosys executable")
    parser.add_argument("--out", required=True, type=Path, help="report to write")
    args = parser.parse_args(argv)
    yosys = str(Path(args.yosys).resolve()) if "/" in args.yosys else args.yosys

    command = (f"python -m {GENERATOR} --lef {shown(args.lef)} --liberty {shown(args.liberty)} "
               f"--kit-lef {shown(args.kit_lef)} --out {shown(args.out)}")

    try:
        cell_sizes = macro_sizes(args.lef, "LEF file")
        cells = []
        for name in cell_sizes:
            try:
                cells.append(catalogue.cell(name))
            except catalogue.CatalogueError as error:
                raise AreaError(f"{args.lef}: {error}")
        cell_sites = {cell.name: sites(cell_sizes, cell.name, args.lef) for cell in cells}

        library, revision = liberty_revision(args.liberty)
        kit_sizes = macro_sizes(args.kit_lef, "kit LEF file")
        version = yosys_version(yosys)

        mappings = {cell.name: map_to_kit(cell, args.liberty, kit_sizes, args.kit_lef, yosys)
                    for cell in cells}
        rows = compare(cell_sites, mappings)

        inputs = [
            ("wadsum LEF",  shown(args.lef),     f"{len(cell_sizes)} macros"),
            ("Kit Liberty", shown(args.liberty), f"library {library}, revision {revision}"),
            ("Kit LEF",     shown(args.kit_lef), f"{len(kit_sizes)} macros"),
            ("Yosys",       args.yosys,          version),
        ]
        text = report_text(rows, command, inputs, kit_sizes, shown(args.kit_lef))
    except AreaError as error:
        print(f"area: error: {error}", file=sys.stderr)
        return 1

    replace_text(args.out, text)
    for row in rows:
        print(f"area: {row.cell:<14} {row.sites:3d} sites, kit {row.mapping.sites:3d} sites "
              f"({chosen_text(row.mapping.cells)}), ratio {row.ratio:.2f}")
    listed = not_smaller(rows)
    print(f"area: not smaller than the kit mapping: {', '.join(listed) if listed else 'none'}")
    print(f"area: report written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
