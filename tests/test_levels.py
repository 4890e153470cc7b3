# ------------------------------------------------------------------------------
# test_levels.py  DC levels bench and its second simulation
# ------------------------------------------------------------------------------

import contextlib
import io
import re
from pathlib import Path

import pytest

from wadsum import catalogue, levels
from wadsum.bench import BenchError, kit_root, kit_subcircuits, run_ngspice

REPO     = Path(__file__).resolve().parent.parent
CASES    = REPO / "tests/cases"
NETLIST  = REPO / "build/extracted/ha_x1.spice"
HALF     = catalogue.cell("ha_x1")
VDD      = 1.2

HIGH_MIN = 95
LOW_MAX  = 5


def rails(cell, vdd, **changes):
    """Ideal levels of every (output, vector), with some replaced by name like s_1."""
    volts = {(output, index): cell.evaluate(output, vector) * vdd
             for index, vector in enumerate(cell.vectors()) for output in cell.outputs}
    for name, value in changes.items():
        output, index = name.rsplit("_", 1)
        volts[(output.upper(), int(index))] = value
    return volts


# ==============================================================================
# Figures from synthetic levels
# ==============================================================================

@pytest.mark.parametrize("first, second", [(1.17, 1.19), (1.19, 1.17)])
def test_least_high(first, second):
    figures = levels.summarise(HALF, rails(HALF, VDD, s_1=first, s_2=second), VDD)
    assert figures["s_high_min_pct"] == pytest.approx(100 * 1.17 / VDD)
    assert figures["high_min_pct"] == pytest.approx(100 * 1.17 / VDD)
    assert figures["co_high_min_pct"] == pytest.approx(100)


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_greatest_low(first, second):
    figures = levels.summarise(HALF, rails(HALF, VDD, co_0=first, co_2=second), VDD)
    assert figures["co_low_max_pct"] == pytest.approx(100 * 0.03 / VDD)
    assert figures["low_max_pct"] == pytest.approx(100 * 0.03 / VDD)
    assert figures["s_low_max_pct"] == pytest.approx(0)


@pytest.mark.parametrize("volts, meets", [(0.9501 * VDD, True), (0.9499 * VDD, False)])
def test_high_limit_edge(volts, meets):
    figures = levels.summarise(HALF, rails(HALF, VDD, co_3=volts), VDD)
    assert (figures["high_min_pct"] >= HIGH_MIN) == meets
    assert figures["function_errors"] == 0


@pytest.mark.parametrize("volts, meets", [(0.0499 * VDD, True), (0.0501 * VDD, False)])
def test_low_limit_edge(volts, meets):
    figures = levels.summarise(HALF, rails(HALF, VDD, s_3=volts), VDD)
    assert (figures["low_max_pct"] <= LOW_MAX) == meets
    assert figures["function_errors"] == 0


def test_inverted_output_is_a_function_error():
    # s_1 sits low where a high is expected, and must not drag the high figure down to 2 %.
    figures = levels.summarise(HALF, rails(HALF, VDD, s_1=0.02 * VDD, s_2=0.98 * VDD, s_0=0.01 * VDD), VDD)
    assert figures["function_errors"] == 1
    assert figures["s_high_min_pct"] == pytest.approx(98)
    assert figures["s_low_max_pct"] == pytest.approx(1)
    assert figures["high_min_pct"] == pytest.approx(98)


def test_half_supply_is_a_function_error():
    figures = levels.summarise(HALF, rails(HALF, VDD, co_1=VDD / 2), VDD)
    assert figures["function_errors"] == 1


def test_output_without_correct_high_fails():
    with pytest.raises(BenchError, match="CO reaches no correct high"):
        levels.summarise(HALF, rails(HALF, VDD, co_3=0.0), VDD)


# ==============================================================================
# Operating point files
# ==============================================================================

def test_operating_point_read():
    supply, volts = levels.read_levels(CASES / "levels_ha_x1.txt", HALF)
    assert supply == VDD
    assert volts[("CO", 3)] == VDD
    assert volts[("S", 3)] == pytest.approx(7.155469e-08)
    assert len(volts) == 8


@pytest.mark.parametrize("case, message", [
    ("levels_ha_x1_garbled.txt", "cannot read"),
    ("levels_ha_x1_blank.txt",   "cannot read"),
    ("levels_ha_x1_nan.txt",     "not a number"),
    ("levels_ha_x1_missing.txt", r"no value of v\(co_2\)"),
    ("levels_ha_x1_absent.txt",  "no operating point"),
])
def test_bad_operating_point_fails(case, message):
    with pytest.raises(BenchError, match=message):
        levels.read_levels(CASES / case, HALF)


# ==============================================================================
# Environment from signoff
# ==============================================================================

@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(f"* typ_1p20V_25C\n"
                    f".lib {kit_root()}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                    f".temp 25\n"
                    f".param vdd={VDD}\n")
    return path


@pytest.fixture
def environment(tmp_path, header, monkeypatch):
    values = {"SIGNOFF_CORNER":  "typ_1p20V_25C",
              "SIGNOFF_VDD":     str(VDD),
              "SIGNOFF_HEADER":  str(header),
              "SIGNOFF_NETLIST": str(NETLIST),
              "SIGNOFF_DIR":     str(tmp_path / "run")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def run_main(cell="ha_x1"):
    """Figures printed by main, by name, and the lines without figures."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        levels.main([cell])
    lines = output.getvalue().splitlines()
    figures = {name.strip(): float(value) for name, _, value in (line.partition("=") for line in lines if "=" in line)}
    return figures, [line for line in lines if "=" not in line]


def assert_exits(message):
    with pytest.raises(SystemExit) as stop:
        run_main()
    assert stop.value.code not in (None, 0)
    assert str(stop.value.code).startswith("levels: ")
    assert message in str(stop.value.code)


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                  "SIGNOFF_DIR"])
def test_missing_variable_fails(environment, monkeypatch, name):
    monkeypatch.delenv(name)
    assert_exits(name)


def test_missing_netlist_fails(environment, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "ha_x1.spice"))
    assert_exits("no netlist")


def test_swapped_ports_fail(environment, monkeypatch, tmp_path):
    swapped = tmp_path / "ha_x1.spice"
    swapped.write_text(".subckt ha_x1 S CO A B VDD VSS\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(swapped))
    assert_exits("CO S A B VDD VSS expected")


def test_supply_disagreeing_with_header_fails(environment, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert_exits("SIGNOFF_VDD")


# ==============================================================================
# Extracted half adder at the typical corner
# ==============================================================================

TRANSIENT = """\
* ha_x1 CO settled from power-up
.include {header}
.include {netlist}

{inverter}

vvdd vdd 0 pwl(0 0 1n {{vdd}})
vvss vss 0 0
va   a   0 pwl(0 0 1n {{vdd}})
vb   b   0 pwl(0 0 1n {{vdd}})
xdut co s a b vdd vss ha_x1
xload_co load_co co vdd vss sg13g2_inv_1
xload_s  load_s  s  vdd vss sg13g2_inv_1

.control
set num_threads=1
tran 10p 50n
meas tran level find v(co) at=50n
print level > transient.txt
quit
.endc
.end
"""


def test_typical_levels_within_limits(environment):
    assert NETLIST.is_file(), f"no {NETLIST}, run make gds extract"
    figures, words = run_main()
    assert words == ["levels: ha_x1 at typ_1p20V_25C"]
    assert set(figures) == {"high_min_pct", "low_max_pct", "function_errors", "co_high_min_pct",
                            "co_low_max_pct", "s_high_min_pct", "s_low_max_pct"}
    assert figures["function_errors"] == 0
    assert figures["high_min_pct"] >= HIGH_MIN
    assert figures["low_max_pct"] <= LOW_MAX


def test_transient_agrees_with_operating_point(environment, header, tmp_path):
    # A and B high is the only vector with CO high, so co_high_min_pct is its level.
    assert NETLIST.is_file(), f"no {NETLIST}, run make gds extract"
    figures, _ = run_main()

    folder = tmp_path / "transient"
    deck = TRANSIENT.format(header=header, netlist=NETLIST, inverter=kit_subcircuits(["sg13g2_inv_1"]))
    run_ngspice(deck, folder, "transient")
    match = re.search(r"^level\s*=\s*(\S+)", (folder / "transient.txt").read_text(), re.M)
    assert match, f"no level in {folder / 'transient.txt'}"
    assert float(match.group(1)) == pytest.approx(figures["co_high_min_pct"] / 100 * VDD, abs=1e-3)
