# ------------------------------------------------------------------------------
# test_bench.py  shared parts of the command benches
# ------------------------------------------------------------------------------

import pytest

from wadsum import bench
from wadsum.bench import BenchError


def environment(tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* typ\n")
    netlist.write_text(".subckt cell A Y VDD VSS\n.ends\n")
    found = {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(header),
             "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    found.update(changes)
    return {name: value for name, value in found.items() if value is not None}


# ==============================================================================
# Environment
# ==============================================================================

def test_setting_reads_signoff_environment(tmp_path):
    found = bench.setting(environment(tmp_path))
    assert (found.corner, found.vdd, found.folder) == ("typ_1p20V_25C", 1.2, tmp_path)


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_CORNER": None},          "SIGNOFF_CORNER not set"),
    ({"SIGNOFF_VDD": "1.2V"},           "not a number"),
    ({"SIGNOFF_VDD": "-1.2"},           "out of range"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "no netlist"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "no header"),
])
def test_setting_fails(tmp_path, changes, message):
    with pytest.raises(BenchError, match=message):
        bench.setting(environment(tmp_path, **changes))


# ==============================================================================
# Netlists
# ==============================================================================

def test_kit_subcircuits_in_order():
    text = bench.kit_subcircuits(["sg13g2_inv_1", "sg13g2_buf_1"])
    assert text.index(".subckt sg13g2_inv_1") < text.index(".subckt sg13g2_buf_1")
    assert bench.subcircuit_ports(text, "sg13g2_buf_1") == ["X", "A", "VDD", "VSS"]


def test_missing_kit_subcircuit_fails():
    with pytest.raises(BenchError, match="no subcircuit nokit_inv_1"):
        bench.kit_subcircuits(["sg13g2_inv_1", "nokit_inv_1"])


def test_missing_subcircuit_ports_fail():
    with pytest.raises(BenchError, match="no subcircuit maj3_x1"):
        bench.subcircuit_ports(".subckt ha_x1 CO S A B VDD VSS\n.ends\n", "maj3_x1")


# ==============================================================================
# ngspice
# ==============================================================================

def test_ngspice_error_fails(tmp_path):
    deck = "* garbled\nv1 a 0 1\nr1 a 0 nonsense_value\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(BenchError, match="see .*garbled.ngspice.log"):
        bench.run_ngspice(deck, tmp_path, "garbled")


def test_printed_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(a) = 1.200000e+00\n\nv(b) = -3.5e-06\n")
    assert bench.printed_values(path) == {"v(a)": 1.2, "v(b)": -3.5e-06}


@pytest.mark.parametrize("text, message", [
    ("v(a) = \n",          "cannot read"),
    ("v(a) = volts\n",     "cannot read"),
    ("v(a) = inf\n",       "not a number"),
])
def test_printed_values_garbled_fail(tmp_path, text, message):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        bench.printed_values(path)
