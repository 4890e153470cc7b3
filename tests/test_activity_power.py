# ------------------------------------------------------------------------------
# test_activity_power.py  zero-delay activity power probe
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest
from tool_modules import load

REPO = Path(__file__).resolve().parents[1]


probe = load("activity_power", "tools/probes/activity_power.py")
ProbeError = probe.ProbeError
TOLERANCE = probe.TOLERANCE

ANNOTATED = """\
Annotated 10 pin activities.
---- annotation
vcd            10
unannotated     0
Unannotated pins:
---- power
       Internal      Switching        Leakage          Total
          Power          Power          Power          Power (Watts)
------------------------------------------------------------
 6.53048210e-06 1.33275244e-05 3.13138487e-10 1.98583184e-05 adder
---- end
"""

# ==============================================================================
# Comparison
# ==============================================================================


@pytest.mark.parametrize("glitch_free", [True, False])
def test_just_inside_tolerance_agrees(glitch_free):
    simulated = 20e-6
    for zero_delay in (simulated * (1 + 0.99 * TOLERANCE), simulated * (1 - 0.99 * TOLERANCE)):
        verdict = probe.compare(zero_delay, simulated, glitch_free)
        assert verdict.agrees
        assert verdict.ratio == pytest.approx(zero_delay / simulated)


def test_just_past_tolerance_fails_either_way():
    simulated = 20e-6
    assert not probe.compare(simulated * (1 + 1.01 * TOLERANCE), simulated, True).agrees
    assert not probe.compare(simulated * (1 - 1.01 * TOLERANCE), simulated, True).agrees


def test_random_sequence_fails_only_with_zero_delay_above():
    # glitch energy lifts ngspice, so only a zero-delay figure above it is wrong
    simulated = 20e-6
    assert not probe.compare(simulated * (1 + 1.01 * TOLERANCE), simulated, False).agrees
    assert probe.compare(simulated * (1 - 1.01 * TOLERANCE), simulated, False).agrees


def test_unequal_values_in_both_orders():
    low, high = 10e-6, 20e-6
    assert probe.compare(low, high, True).ratio == pytest.approx(0.5)
    assert probe.compare(high, low, True).ratio == pytest.approx(2.0)
    assert not probe.compare(low, high, True).agrees
    assert not probe.compare(high, low, True).agrees
    assert probe.compare(low, high, False).agrees
    assert not probe.compare(high, low, False).agrees


@pytest.mark.parametrize("value", [0.0, -1e-6, math.nan, math.inf, None, "2e-5", True])
def test_compare_rejects_a_power_that_is_not_positive(value):
    with pytest.raises(ProbeError, match="not a positive number"):
        probe.compare(value, 20e-6, True)
    with pytest.raises(ProbeError, match="not a positive number"):
        probe.compare(20e-6, value, True)


# ==============================================================================
# Missing or garbled inputs
# ==============================================================================


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(ProbeError, match="no VCD"):
        probe.run_opensta(tmp_path, tmp_path / "activity.vcd")
    with pytest.raises(ProbeError, match="no VCD"):
        probe.vcd_toggles(tmp_path / "activity.vcd")


def test_vcd_without_the_scope_fails(tmp_path):
    vcd = tmp_path / "activity.vcd"
    vcd.write_text("$timescale 1ps $end\n$scope module tb $end\n$var reg 1 ! A $end\n$upscope $end\n"
                   "$enddefinitions $end\n#0\n0!\n#2000\n1!\n")
    with pytest.raises(ProbeError, match="no signals under tb.dut"):
        probe.vcd_toggles(vcd)


def test_garbled_vcd_line_fails(tmp_path):
    vcd = tmp_path / "activity.vcd"
    vcd.write_text("$timescale 1ps $end\n$scope module tb $end\n$scope module dut $end\n$var wire 1 ! S $end\n$upscope $end\n"
                   "$upscope $end\n$enddefinitions $end\n#0\n0!\n#2x00\n1!\n")
    with pytest.raises(ProbeError, match="line 10 cannot be read"):
        probe.vcd_toggles(vcd)


def test_vcd_counts_changes_after_time_zero(tmp_path):
    vcd = tmp_path / "activity.vcd"
    vcd.write_text("$timescale\n\t10fs\n$end\n$scope module tb $end\n$scope module dut $end\n"
                   "$var wire 1 ! S $end\n$var wire 1 \" CO $end\n$upscope $end\n$upscope $end\n"
                   "$enddefinitions $end\n#0\n$dumpvars\n0!\n0\"\n$end\n#200000\n1!\n#400000\n0!\n1\"\n"
                   "#600000\n")
    assert probe.vcd_toggles(vcd) == ({"S": 2, "CO": 1}, pytest.approx(6.0))
    vcd.write_text(vcd.read_text().replace("$timescale\n\t10fs\n$end\n", ""))
    with pytest.raises(ProbeError, match="no timescale"):
        probe.vcd_toggles(vcd)


def test_unannotated_pin_fails():
    text = ANNOTATED.replace("vcd            10\nunannotated     0\nUnannotated pins:\n",
                             "vcd             8\nunannotated     2\nUnannotated pins:\n CI\n adder/CI\n")
    with pytest.raises(ProbeError, match="2 pins have no VCD activity: CI adder/CI"):
        probe.read_annotation(text)


def test_short_annotation_count_fails():
    text = ANNOTATED.replace("vcd            10", "vcd             9")
    with pytest.raises(ProbeError, match="9 pins annotated from the VCD, 10 expected"):
        probe.read_annotation(text)


def test_complete_report_reads():
    assert probe.read_annotation(ANNOTATED) == 10
    internal, switching, leakage, total = probe.read_power(ANNOTATED)
    assert (internal, switching, leakage) == (6.53048210e-06, 1.33275244e-05, 3.13138487e-10)
    assert total == pytest.approx(internal + switching + leakage)


@pytest.mark.parametrize("name", ["annotation", "power"])
def test_missing_report_section_fails(name):
    text = ANNOTATED.replace(f"---- {name}\n", "")
    reader = probe.read_annotation if name == "annotation" else probe.read_power
    with pytest.raises(ProbeError, match=f"no {name} section"):
        reader(text)


def test_annotation_without_counts_fails():
    with pytest.raises(ProbeError, match="no vcd and unannotated counts"):
        probe.read_annotation(ANNOTATED.replace("unannotated     0\n", ""))


def test_power_row_missing_or_garbled_fails():
    with pytest.raises(ProbeError, match="no row for adder"):
        probe.read_power(ANNOTATED.replace(" adder\n", " other\n"))
    with pytest.raises(ProbeError, match="no row for adder"):
        probe.read_power(ANNOTATED.replace("1.33275244e-05", "nan"))
    with pytest.raises(ProbeError, match="does not add up"):
        probe.read_power(ANNOTATED.replace("1.98583184e-05", "2.98583184e-05"))


def test_ngspice_output_without_the_value_fails(tmp_path):
    drawn = tmp_path / "drawn.txt"
    with pytest.raises(ProbeError, match="ngspice wrote no"):
        probe.read_drawn(drawn)
    drawn.write_text("other = -6.6e-12\n")
    with pytest.raises(ProbeError, match="has no value of drawn"):
        probe.read_drawn(drawn)
    drawn.write_text("drawn = failed\n")
    with pytest.raises(ProbeError, match="cannot read"):
        probe.read_drawn(drawn)
    drawn.write_text("drawn = -6.6e-12\n")
    assert probe.read_drawn(drawn) == pytest.approx(6.6e-12)


def test_short_or_garbled_waves_fail(tmp_path):
    vectors = ((0, 0, 0), (1, 0, 0))
    waves = tmp_path / "waves.txt"
    with pytest.raises(ProbeError, match="no waveform"):
        probe.read_swings(waves, vectors, 1.2)
    waves.write_text("time v(co) v(s)\n0 0 0\n1e-9 0 0.6\n")
    with pytest.raises(ProbeError, match="ends at 1 ns, before 4 ns"):
        probe.read_swings(waves, vectors, 1.2)
    waves.write_text("time v(co)\n0 0\n4e-9 0\n")
    with pytest.raises(ProbeError, match="columns"):
        probe.read_swings(waves, vectors, 1.2)
    waves.write_text("time v(co) v(s)\n0 0 0\n4e-9 0 x\n")
    with pytest.raises(ProbeError, match="could not convert"):
        probe.read_swings(waves, vectors, 1.2)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ProbeError, match="iverilog is not on PATH"):
        probe.run_tool(["iverilog", "-V"], tmp_path, "iverilog.log", "compile")


def test_tool_exit_or_warning_fails(tmp_path):
    with pytest.raises(ProbeError, match="exit 3: broken"):
        probe.run_tool(["sh", "-c", "echo broken; exit 3"], tmp_path, "tool.log", "tool")
    with pytest.raises(ProbeError, match=r"\[WARNING STA-1\] odd"):
        probe.run_tool(["sh", "-c", "echo '[WARNING STA-1] odd'"], tmp_path, "tool.log", "tool")


# ==============================================================================
# Sequences
# ==============================================================================


def test_sequences_are_fixed_and_as_described():
    one_input, busy = probe.sequences()
    assert probe.sequences() == (one_input, busy)
    assert len(one_input.vectors) == len(busy.vectors) == probe.CYCLES + 1
    assert all(probe.moved(a, b) == 1 for a, b in zip(one_input.vectors, one_input.vectors[1:]))
    assert any(probe.moved(a, b) >= 2 for a, b in zip(busy.vectors, busy.vectors[1:]))


# ==============================================================================
# Whole probe
# ==============================================================================


def test_missing_build_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(probe, "LIBERTY", tmp_path / "wadsum_typ_1p20V_25C.lib")
    with pytest.raises(ProbeError, match="wadsum_typ_1p20V_25C.lib; run make"):
        probe.run(tmp_path)


def test_probe_on_the_built_library(tmp_path):
    for path in (probe.NETLIST, probe.LIBERTY, probe.MODELS, probe.LEF):
        assert path.is_file(), f"{path} is built by make before the tests"
    results = probe.run(tmp_path)
    clean = next(result for result in results if result.sequence.glitch_free)
    busy = next(result for result in results if not result.sequence.glitch_free)
    assert clean.verdict.agrees, f"glitch-free zero-delay / ngspice is {clean.verdict.ratio:.4f}"
    assert busy.verdict.agrees, f"random zero-delay / ngspice is {busy.verdict.ratio:.4f}"
    for result in results:
        assert result.opensta[3] == pytest.approx(sum(result.opensta[:3]), rel=1e-5)
    assert "| one input per cycle |" in probe.report(results, probe.characterise.read_corner(probe.LIMITS,
                                                                                              probe.CORNER))
