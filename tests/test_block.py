# ------------------------------------------------------------------------------
# test_block.py  routed blocks as the flow built them
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from wadsum import blockcells, blockreport

REPO = Path(__file__).resolve().parent.parent
WORK = REPO / "build/block"
RESULTS = WORK / "results/ihp-sg13g2"
REPORTS = WORK / "reports/ihp-sg13g2"
PLATFORM = Path("/opt/orfs/flow/platforms/ihp-sg13g2")
WADSUM_LEF = REPO / "build/lef/wadsum.lef"
WADSUM_LIB = REPO / "build/lib/wadsum_typ_1p20V_25C.lib"


def row_cells():
    with open(REPO / "signoff/wadsum.toml", "rb") as stream:
        return tomllib.load(stream)["library"]["cells"]


def figures(run):
    return blockreport.read_figures(WORK / f"{run}.figures")[2]


# ==============================================================================
# Synthesis of the datapath
# ==============================================================================

def test_datapath_netlist_holds_every_row_cell():
    counts = blockcells.instance_counts((RESULTS / "datapath/wadsum/1_2_yosys.v").read_text())
    assert blockcells.missing_cells(counts, row_cells()) == []


def liberty_areas(path):
    areas = {}
    for name, body in re.findall(r"cell \((\w+)\) \{(.*?)\n  \}", path.read_text(), re.S):
        areas[name] = float(re.search(r"area : ([\d.]+);", body).group(1))
    return areas


def test_synthesis_report_gives_wadsum_cells_their_area():
    """Cells reach Yosys only through ADDITIONAL_TYP_LIBS, so an area proves the Liberty was read."""
    areas = liberty_areas(WADSUM_LIB)
    stat = (REPORTS / "datapath/wadsum/synth_stat.txt").read_text()
    for cell in row_cells():
        match = re.search(rf"^\s+(\d+)\s+([\d.E+]+)\s+{cell}$", stat, re.M)
        assert match, f"{cell} is not in the synthesis report"
        count, area = int(match.group(1)), float(match.group(2))
        assert area == pytest.approx(count * areas[cell], rel=1e-3)


def test_opensta_times_a_path_through_a_wadsum_cell():
    values = figures("datapath_wadsum")
    assert float(values["wadsum_path_ns"]) > 0
    assert set(values["wadsum_path_cells"].split()) & set(row_cells())


# ==============================================================================
# Cell area against the LEF
# ==============================================================================

def lef_sizes(*paths):
    sizes, spacers = {}, set()
    for path in paths:
        for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", path.read_text(), re.S | re.M):
            width, height = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body).groups())
            sizes[name] = width * height
            if re.search(r"CLASS CORE SPACER", body):
                spacers.add(name)
    return sizes, spacers


@pytest.mark.parametrize("run", ["ripple8_wadsum", "ripple8_kit"])
def test_cell_area_is_the_sum_of_lef_areas(run):
    design, mapping = run.split("_")
    sizes, spacers = lef_sizes(PLATFORM / "lef/sg13g2_stdcell.lef", WADSUM_LEF)
    netlist = (RESULTS / design / mapping / "6_final.v").read_text()
    cells = [cell for cell in blockcells.instance_counts(netlist).elements() if cell not in spacers]
    assert len(cells) == figures(run)["instances"]
    assert sum(sizes[cell] for cell in cells) == pytest.approx(figures(run)["cell_area_um2"], abs=0.05)


# ==============================================================================
# Function of the datapath netlists
# ==============================================================================

# The kit's own Verilog models use edge-sensitive ifnone paths that Icarus
# rejects, so kit cells are simulated from models Yosys writes from Liberty.
@pytest.fixture(scope="module")
def kit_models(tmp_path_factory):
    path = tmp_path_factory.mktemp("kit") / "kit_cells.v"
    lib = PLATFORM / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    subprocess.run(["yosys", "-q", "-p", f"read_liberty -ignore_miss_func {lib}; write_verilog -noattr {path}"],
                   check=True, env={**os.environ, "TMPDIR": "/tmp"})
    return path


def simulate(netlist, kit_models, folder):
    binary = folder / "datapath.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(REPO / "tests/cases/block/datapath_tb.v"),
                    str(netlist), str(REPO / "build/verilog/wadsum.v"), str(kit_models)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    match = re.search(r"checked (\d+) errors (\d+)", result.stdout)
    assert match, result.stdout
    return int(match.group(1)), int(match.group(2))


@pytest.mark.parametrize("netlist", ["1_2_yosys.v", "6_final.v"])
def test_datapath_adds_multiplies_and_compares(netlist, kit_models, tmp_path):
    assert simulate(RESULTS / "datapath/wadsum" / netlist, kit_models, tmp_path) == (65536, 0)


def test_swapped_adder_outputs_are_seen(kit_models, tmp_path):
    text = (RESULTS / "datapath/wadsum/1_2_yosys.v").read_text()
    start = text.index("fa_mirror_x1 ")
    end = text.index(");", start)
    cell = text[start:end].replace(".S(", ".KEEP(").replace(".CO(", ".S(").replace(".KEEP(", ".CO(")
    netlist = tmp_path / "swapped.v"
    netlist.write_text(text[:start] + cell + text[end:])
    checked, errors = simulate(netlist, kit_models, tmp_path)
    assert checked == 65536 and errors > 0
