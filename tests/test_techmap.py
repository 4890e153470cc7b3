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


@pytest.fixture(scope="module")
def kit_models(tmp_path_factory):
    path = tmp_path_factory.mktemp("kit") / "kit_cells.v"
    result = yosys(f"read_liberty -ignore_miss_func {KIT_LIB}\nwrite_verilog -noattr {path}\n", path.parent)
    assert result.returncode == 0, result.stderr
    return path


def equivalent(top, netlist, kit_models, folder):
    script = f"""
read_verilog -sv {CASES}
hierarchy -check -top {top}
proc
rename {top} gold
design -stash gold
read_verilog {kit_models} {WADSUM_MODEL} {netlist}
hierarchy -check -top {top}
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


# ==============================================================================
# Equivalence
# ==============================================================================

@pytest.mark.parametrize("top", DESIGNS)
@pytest.mark.parametrize("mapping", ["wadsum_cells.v", "kit_cells.v"])
def test_mapped_netlist_equals_rtl(top, mapping, kit_models, tmp_path):
    netlist = synthesise(top, tmp_path, TECHMAP / mapping)
    assert equivalent(top, netlist, kit_models, tmp_path)


def test_swapped_outputs_are_not_equivalent(kit_models, tmp_path):
    netlist = synthesise("sub8", tmp_path, TECHMAP / "wadsum_cells.v")
    text = netlist.read_text()
    start = text.index("fa_mirror_x1 ")
    end = text.index(");", start)
    cell = text[start:end].replace(".S(", ".KEEP(").replace(".CO(", ".S(").replace(".KEEP(", ".CO(")
    netlist.write_text(text[:start] + cell + text[end:])
    assert not equivalent("sub8", netlist, kit_models, tmp_path)


# ==============================================================================
# Cell choice
# ==============================================================================

def test_no_wadsum_input_is_tied(tmp_path):
    """Constants fold through chains of slots, so no cell is left with a tied pin."""
    for top in DESIGNS:
        netlist = synthesise(top, tmp_path, TECHMAP / "wadsum_cells.v")
        for cell, pins in instances(netlist):
            assert not re.search(r"\.\w+\(1'h[01]\)", pins), f"{top}: {cell} has a tied pin"


def test_tied_pin_is_seen(tmp_path):
    netlist = tmp_path / "tied.v"
    netlist.write_text("module tied(input a, b, output s, c);\n"
                       "  ha_x1 adder (.A(a), .B(1'h0), .S(s), .CO(c));\nendmodule\n")
    (cell, pins), = instances(netlist)
    assert re.search(r"\.\w+\(1'h[01]\)", pins)


def test_multiplier_array_folds_to_seven_full_and_nine_half_adders(tmp_path):
    netlist = synthesise("multiplier4", tmp_path, TECHMAP / "wadsum_cells.v",
                         source=REPO / "block/rtl/multiplier4.v")
    counts = {cell: 0 for cell in WADSUM_CELLS}
    for cell, _ in instances(netlist):
        counts[cell] += 1
    assert counts == {"fa_mirror_x1": 7, "ha_x1": 9, "maj3_x1": 0}


def test_half_adders_of_plain_gates_stay_kit_gates(tmp_path):
    netlist = synthesise("halfs", tmp_path, TECHMAP / "wadsum_cells.v")
    assert instances(netlist) == []


def test_kit_mapping_places_no_wadsum_cell(tmp_path):
    netlist = synthesise("add16", tmp_path, TECHMAP / "kit_cells.v")
    assert instances(netlist) == []
