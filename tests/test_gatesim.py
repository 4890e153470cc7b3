# ------------------------------------------------------------------------------
# test_gatesim.py  netlists against their RTL in Icarus
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wadsum import gatesim
from wadsum.files import key_values

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests/cases/gatesim"
KIT_MODEL = Path("/opt/orfs/flow/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v")
MODEL = REPO / "verilog/wadsum.v"
WORK = REPO / "build/block"
FAULT = REPO / "tests/faults/gatesim_carry.patch"

# Register bits of each block's RTL
REGISTERS = {"ripple8": 25, "mul4x4": 16, "mac8": 37, "datapath": 34}
WADSUM_RUNS = ("datapath_wadsum", "ripple8_wadsum", "ripple8_wadsum_search", "mul4x4_wadsum",
               "mul4x4_wadsum_search", "mac8_wadsum")


def run_case(tmp_path, netlist=CASES / "adder1_netlist.v", rtl=(CASES / "adder1.v",), sdc=CASES / "adder1.sdc",
             model=MODEL, cycles=200):
    out = tmp_path / "adder1.gatesim"
    code = gatesim.main(["--netlist", str(netlist), "--sdc", str(sdc), "--rtl", *map(str, rtl),
                         "--kit-model", str(KIT_MODEL), "--model", str(model), "--folder", str(tmp_path / "sim"),
                         "--out", str(out), "--cycles", str(cycles)])
    return code, out


def edited(tmp_path, path, old, new, count=1):
    text = Path(path).read_text()
    assert text.count(old) == count, f"{old!r} is not in {path} {count} times"
    copy = tmp_path / Path(path).name
    copy.write_text(text.replace(old, new))
    return copy


# ==============================================================================
# A small netlist
# ==============================================================================

def test_small_netlist_agrees_with_its_rtl(tmp_path, capsys):
    code, out = run_case(tmp_path)
    assert code == 0, capsys.readouterr().err
    values = {key: value for _, key, value in key_values(out, "result", gatesim.GatesimError)}
    assert values | {"vcd": ""} == {"design": "adder1", "seed": "1", "cycles": "200", "clock_ns": "2.0",
                                    "registers": "5", "outputs": "2", "mismatches": "0", "unknown": "0", "vcd": ""}
    vcd = Path(values["vcd"])
    assert vcd.stat().st_size > 0 and "$scope module dut $end" in vcd.read_text()


def test_clock_and_seed_follow_the_inputs(tmp_path):
    sdc = edited(tmp_path, CASES / "adder1.sdc", "-period 2.0000", "-period 3.0000")
    figures, vcd = gatesim.simulate(CASES / "adder1_netlist.v", [CASES / "adder1.v"], sdc, KIT_MODEL, [MODEL],
                                    tmp_path / "sim", seed=7, cycles=20)
    assert (figures["clock_ns"], figures["seed"], figures["cycles"]) == (3.0, 7, 20)
    bench = (tmp_path / "sim/bench.v").read_text()
    assert "integer seed = 7," in bench and "#1.500000 clk = 1'b1;" in bench


def test_planted_carry_fault_is_seen(tmp_path, capsys):
    # the patch drops one term of fa_mirror_x1's carry in a copy of the model
    copy = tmp_path / "copy"
    (copy / "verilog").mkdir(parents=True)
    shutil.copy(MODEL, copy / "verilog/wadsum.v")
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULT)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (copy / "verilog/wadsum.v").read_text() != MODEL.read_text()
    code, out = run_case(tmp_path, model=copy / "verilog/wadsum.v")
    assert code == 1 and not out.exists()
    assert "differs from its RTL" in capsys.readouterr().err
    assert "mismatch cycle" in (tmp_path / "sim/vvp.log").read_text()


def test_swapped_outputs_are_seen(tmp_path, capsys):
    netlist = edited(tmp_path, CASES / "adder1_netlist.v", ".CO(carry),\n    .S(total)", ".CO(total),\n    .S(carry)")
    code, out = run_case(tmp_path, netlist=netlist)
    assert code == 1 and not out.exists()


def test_register_left_unknown_fails(tmp_path, capsys):
    # a register that neither side ever loads stays X in both
    rtl = edited(tmp_path, CASES / "adder1.v", "    c_q <= c;\n", "")
    netlist = edited(tmp_path, CASES / "adder1_netlist.v", ".D(c),", ".D(),")
    code, _ = run_case(tmp_path, netlist=netlist, rtl=(rtl,))
    assert code == 1
    log = (tmp_path / "sim/vvp.log").read_text()
    assert "unknown cycle 8 c_q x" in log
    assert int(gatesim.SUMMARY.search(log).group(5)) > 0


# ==============================================================================
# Inputs
# ==============================================================================

def test_register_names_map_to_the_rtl():
    text = (CASES / "adder1_netlist.v").read_text()
    flops = gatesim.registers(text, gatesim.state_modules(KIT_MODEL.read_text()), "case")
    assert [(flop.instance, flop.golden) for flop in flops] == [
        ("a_q$_DFF_P_", "a_q"), ("b_q$_DFF_P_", "b_q"), ("c_q$_DFF_P_", "c_q"),
        ("sum[0]$_DFF_P_", "sum[0]"), ("sum[1]$_DFF_P_", "sum[1]")]


def test_kit_flip_flops_and_latches_are_told_apart():
    state = gatesim.state_modules(KIT_MODEL.read_text())
    assert state["sg13g2_dfrbpq_1"] is True and state["sg13g2_dlhq_1"] is False
    assert "sg13g2_mux2_1" not in state and "sg13g2_inv_1" not in state


@pytest.mark.parametrize("old, new, message", [
    ("\\a_q$_DFF_P_ ", "\\a_q_register ", "does not name its RTL register"),
    ("sg13g2_dfrbpq_1 \\a_q$_DFF_P_ ", "sg13g2_dlhq_1 \\a_q$_DFF_P_ ", "is a latch"),
])
def test_unreadable_register_fails(tmp_path, old, new, message):
    text = (CASES / "adder1_netlist.v").read_text().replace(old, new)
    assert text != (CASES / "adder1_netlist.v").read_text()
    with pytest.raises(gatesim.GatesimError, match=message):
        gatesim.registers(text, gatesim.state_modules(KIT_MODEL.read_text()), "case")


def test_netlist_without_flip_flops_fails():
    with pytest.raises(gatesim.GatesimError, match="no flip-flop"):
        gatesim.registers("module top (a);\n input a;\n sg13g2_inv_1 u (.A(a), .Y(b));\nendmodule\n",
                          gatesim.state_modules(KIT_MODEL.read_text()), "case")


def test_model_without_state_primitives_fails():
    with pytest.raises(gatesim.GatesimError, match="no module with a flip-flop"):
        gatesim.state_modules("module sg13g2_inv_1 (Y, A);\n not (Y, A);\nendmodule\n")


@pytest.mark.parametrize("text, message", [
    ("", "found 0"),
    ("create_clock -name a -period 2 [get_ports {clk}]\ncreate_clock -name b -period 3 [get_ports {clk2}]\n",
     "found 2"),
    ("create_clock -name core_clock -period 0.0000 [get_ports {clk}]\n", "not positive"),
    ("create_clock -name core_clock [get_ports {clk}]\n", "found 0"),
])
def test_clock_must_be_one_positive_period(text, message):
    with pytest.raises(gatesim.GatesimError, match=message):
        gatesim.clock(text, "case.sdc")


def test_clock_is_read():
    assert gatesim.clock("create_clock -name core_clock -period 1.9700 [get_ports {clk}]\n", "x") == ("clk", 1.97)


def test_top_is_renamed_once_and_placed_cells_are_golden():
    text = "module datapath (a);\n  maj3_x1 stage (.A(a));\nendmodule\nmodule maj3_x1_wrapper (a);\nendmodule\n"
    copy = gatesim.golden_copy(text, "datapath", "case")
    assert "module rtl_datapath (a);" in copy and "  rtl_maj3_x1 stage (" in copy
    assert "module maj3_x1_wrapper (a);" in copy
    with pytest.raises(gatesim.GatesimError, match="declared 2 times"):
        gatesim.golden_copy(text + "module datapath (b);\nendmodule\n", "datapath", "case")


def test_golden_cells_come_from_the_catalogue():
    text = gatesim.golden_cells()
    assert "module rtl_fa_mirror_x1 (CO, S, A, B, CI);" in text
    assert "  assign S = (A^B^CI);" in text and "_value" not in text


def test_rtl_without_the_top_fails(tmp_path):
    with pytest.raises(gatesim.GatesimError, match="no RTL file holds module adder1"):
        gatesim.simulate(CASES / "adder1_netlist.v", [REPO / "block/rtl/adder8.v"], CASES / "adder1.sdc",
                         KIT_MODEL, [MODEL], tmp_path / "sim", cycles=2)


@pytest.mark.parametrize("missing", ["netlist", "sdc", "rtl", "model"])
def test_missing_input_fails(tmp_path, capsys, missing):
    paths = {"netlist": CASES / "adder1_netlist.v", "sdc": CASES / "adder1.sdc", "rtl": CASES / "adder1.v",
             "model": MODEL}
    paths[missing] = tmp_path / "none.v"
    code, out = run_case(tmp_path, netlist=paths["netlist"], rtl=(paths["rtl"],), sdc=paths["sdc"],
                         model=paths["model"], cycles=2)
    assert code == 1 and not out.exists()
    assert "none.v" in capsys.readouterr().err


def test_missing_cell_model_fails_to_compile(tmp_path, capsys):
    code, _ = run_case(tmp_path, model=CASES / "adder1.v", cycles=2)
    assert code == 1 and "compile" in capsys.readouterr().err


@pytest.mark.parametrize("output, message", [
    ("", "no summary line"),
    ("gatesim cycles 5 registers 5 outputs 2 mismatches 0 unknown 0\n", "ran 5 cycles on 5 registers"),
    ("gatesim cycles 10 registers 4 outputs 2 mismatches 0 unknown 0\n", "ran 10 cycles on 4 registers"),
    ("gatesim cycles 10 registers 5 outputs 2 mismatches 0 unknown 0\n" * 2, "no summary line"),
    ("gatesim cycles 10 registers 5 outputs 2 mismatches none unknown 0\n", "no summary line"),
])
def test_garbled_or_short_summary_fails(output, message):
    with pytest.raises(gatesim.GatesimError, match=message):
        gatesim.summary(output, 10, 5, "case")


@pytest.mark.parametrize("width, calls", [(1, 1), (32, 1), (33, 2), (64, 2), (65, 3)])
def test_wide_ports_take_enough_random_calls(width, calls):
    assert gatesim.random_value(width).count("$random(seed)") == calls


def test_zero_cycles_fail(tmp_path, capsys):
    code, _ = run_case(tmp_path, cycles=0)
    assert code == 1 and "at least one" in capsys.readouterr().err


# ==============================================================================
# Routed blocks
# ==============================================================================

@pytest.mark.parametrize("run", WADSUM_RUNS)
def test_routed_block_agrees_with_its_rtl(run):
    path = WORK / f"{run}.gatesim"
    assert path.is_file(), f"{path} is written by make blocks before the tests"
    values = {key: value for _, key, value in key_values(path, "result", gatesim.GatesimError)}
    design = run.split("_")[0]
    assert (values["design"], values["seed"], values["cycles"]) == (design, str(gatesim.SEED), str(gatesim.CYCLES))
    assert int(values["registers"]) == REGISTERS[design]
    assert (values["mismatches"], values["unknown"]) == ("0", "0")
