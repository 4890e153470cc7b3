# ------------------------------------------------------------------------------
# test_techmap.py  adder techmap against the RTL it maps
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests/cases/block/techmap_cases.v"
TECHMAP = REPO / "block/techmap"
KIT_LIB = Path("/opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
WADSUM_LIB = REPO / "build/lib/wadsum_typ_1p20V_25C.lib"
WADSUM_MODEL = REPO / "build/verilog/wadsum.v"
WADSUM_CELLS = ("fa_mirror_x1", "ha_x1", "maj3_x1")
DESIGNS = re.findall(r"^module (\w+)", CASES.read_text(), re.M)


def yosys(script, folder, quiet=True):
    path = folder / "run.ys"
    path.write_text(script)
    return subprocess.run(["yosys", *(["-q"] if quiet else []), "-s", str(path)], capture_output=True,
                          text=True, env={**os.environ, "TMPDIR": "/tmp"}, cwd=folder)


# The passes and their order follow the flow's synth.tcl: -extra-map at the
# fine stage, then extract_fa and ADDER_MAP_FILE, then the gate mapper.
def synthesise(top, folder, adder_map, source=CASES):
    netlist = folder / f"{top}.v"
    script = f"""
read_liberty -overwrite -setattr liberty_cell -lib {KIT_LIB}
read_liberty -overwrite -setattr liberty_cell -lib {WADSUM_LIB}
read_verilog -defer -sv {source}
hierarchy -check -top {top}
synth -flatten -run :fine -extra-map {TECHMAP}/wadsum_map.v
synth -top {top} -run fine: -extra-map {TECHMAP}/wadsum_map.v
opt -purge
extract_fa
techmap -map {adder_map}
techmap
opt -fast -purge
abc -liberty {KIT_LIB}
opt_clean -purge
check -assert -mapped
write_verilog -noattr {netlist}
"""
    result = yosys(script, folder)
    assert result.returncode == 0, result.stderr[-2000:]
    return netlist


def equivalent(top, netlist, kit_models, folder):
    script = f"""
read_verilog -sv {CASES}
hierarchy -check -top {top}
proc
rename {top} gold
design -stash gold
read_verilog {kit_models} {WADSUM_MODEL} {netlist}
hierarchy -check -top {top}
proc
flatten
rename {top} gate
design -stash gate
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten -make_outputs -ignore_gold_x gold gate miter
hierarchy -top miter
sat -verify -prove trigger 0 miter
"""
    result = yosys(script, folder, quiet=False)
    if result.returncode == 0 and "SAT proof finished - no model found: SUCCESS!" in result.stdout:
        return True
    if "SAT proof finished - model found: FAIL!" in result.stdout:
        return False
    raise AssertionError(f"{top}: no proof\n{result.stdout[-1500:]}{result.stderr[-1500:]}")


def instances(netlist):
    return re.findall(rf"^\s*({'|'.join(WADSUM_CELLS)})\s+\S+\s*\((.*?)\);", netlist.read_text(), re.S | re.M)


def tied(pins):
    return re.search(r"\.\w+\(1'h[01]\)", pins) is not None


# Each case is synthesised once per map and shared by the tests below.
@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    netlists = {}

    def netlist(top, mapping):
        if (top, mapping) not in netlists:
            folder = tmp_path_factory.mktemp(f"{top}_{mapping.split('_')[0]}")
            netlists[top, mapping] = synthesise(top, folder, TECHMAP / mapping)
        return netlists[top, mapping]
    return netlist


# ==============================================================================
# Equivalence
# ==============================================================================

@pytest.mark.parametrize("top", DESIGNS)
def test_mapped_netlist_equals_rtl(top, mapped, kit_models, tmp_path):
    assert equivalent(top, mapped(top, "wadsum_cells.v"), kit_models, tmp_path)


def test_swapped_outputs_are_not_equivalent(mapped, kit_models, tmp_path):
    text = mapped("sub8", "wadsum_cells.v").read_text()
    netlist = tmp_path / "swapped.v"
    start = text.index("fa_mirror_x1 ")
    end = text.index(");", start)
    cell = text[start:end].replace(".S(", ".KEEP(").replace(".CO(", ".S(").replace(".KEEP(", ".CO(")
    netlist.write_text(text[:start] + cell + text[end:])
    assert not equivalent("sub8", netlist, kit_models, tmp_path)


# ==============================================================================
# Cell choice
# ==============================================================================

@pytest.mark.parametrize("top", DESIGNS)
def test_no_wadsum_input_is_tied(top, mapped):
    """Constants fold through chains of slots, so no cell is left with a tied pin."""
    for cell, pins in instances(mapped(top, "wadsum_cells.v")):
        assert not tied(pins), f"{top}: {cell} has a tied pin"


def test_tied_pin_is_seen(tmp_path):
    netlist = tmp_path / "tied.v"
    netlist.write_text("module tied(input a, b, output s, c);\n"
                       "  ha_x1 adder (.A(a), .B(1'h0), .S(s), .CO(c));\nendmodule\n")
    (cell, pins), = instances(netlist)
    assert tied(pins)


def test_multiplier_array_folds_to_seven_full_and_nine_half_adders(tmp_path):
    netlist = synthesise("multiplier4", tmp_path, TECHMAP / "wadsum_cells.v",
                         source=REPO / "block/rtl/multiplier4.v")
    counts = {cell: 0 for cell in WADSUM_CELLS}
    for cell, _ in instances(netlist):
        counts[cell] += 1
    assert counts == {"fa_mirror_x1": 7, "ha_x1": 9, "maj3_x1": 0}


def test_half_adders_of_plain_gates_stay_kit_gates(mapped):
    assert instances(mapped("halfs", "wadsum_cells.v")) == []

