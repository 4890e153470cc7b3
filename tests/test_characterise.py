# ------------------------------------------------------------------------------
# test_characterise.py  characteriser measurements and second simulations
# ------------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from wadsum import catalogue, characterise
from wadsum.characterise import CharacteriseError

REPO   = Path(__file__).resolve().parent.parent
LIMITS = REPO / "signoff/wadsum.limits.toml"
IDEAL  = REPO / "tests/cases/ideal_maj3_x1.spice"
TYP    = characterise.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


# ==============================================================================
# Functions and arcs
# ==============================================================================

@pytest.mark.parametrize("function, levels, value", [
    ("!A&B",       {"A": 1, "B": 1}, 0),
    ("!A&B",       {"A": 0, "B": 1}, 1),
    ("!(A&B)",     {"A": 1, "B": 1}, 0),
    ("!!A",        {"A": 1},         1),
    ("(A^B^CI)",   {"A": 1, "B": 1, "CI": 1}, 1),
])
def test_evaluate(function, levels, value):
    assert catalogue.evaluate(function, levels) == value


@pytest.mark.parametrize("function, levels", [
    ("A+B",  {"A": 1, "B": 0}),
    ("A&",   {"A": 1}),
    ("A&Q",  {"A": 1}),
])
def test_evaluate_garbled_fails(function, levels):
    with pytest.raises(catalogue.CatalogueError):
        catalogue.evaluate(function, levels)


def test_unknown_cell_fails():
    with pytest.raises(catalogue.CatalogueError, match="nokit_fa"):
        catalogue.cell("nokit_fa")


def test_full_adder_arcs():
    cell = catalogue.cell("fa_mirror_x1")
    for pin in cell.inputs:
        states = characterise.side_states(cell, pin)
        assert len(states) == 4
        assert sum("S" in characterise.senses(cell, pin, side) for side in states) == 4
        assert sum("CO" in characterise.senses(cell, pin, side) for side in states) == 2
    assert characterise.senses(cell, "A", {"B": 1, "CI": 0}) == {"CO": "positive_unate", "S": "negative_unate"}


def test_quiet_states_run_at_the_capacitance_point_only():
    cell = catalogue.cell("maj3_x1")
    grid = len(characterise.SLEWS_NS) * len(characterise.UNIT_LOADS_PF)
    assert len(characterise.runs(cell)) == 3 * (2 * grid + 2) * 2


def test_ramp_gives_the_slew_between_thresholds():
    assert characterise.ramp_ns(0.06) == pytest.approx(0.1)


def test_grid_is_the_kits():
    # sg13g2_stdcell's index_1, and index_2 of its x1 and x2 cells
    assert characterise.SLEWS_NS == (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    assert characterise.loads_pf(catalogue.cell("maj3_x1")) == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    double = catalogue.Cell("maj3_x2", ("A", "B", "C"), {"X": "((A&B)|(A&C)|(B&C))"}, "maj3")
    assert characterise.loads_pf(double) == (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)


def test_cell_without_drive_fails():
    with pytest.raises(catalogue.CatalogueError, match="no _xN drive suffix"):
        catalogue.Cell("nokit_fa", ("A",), {"X": "A"}).drive


# ==============================================================================
# Stimulus and end of a run
# ==============================================================================

@pytest.mark.parametrize("slew", range(len(characterise.SLEWS_NS)))
@pytest.mark.parametrize("rising", [True, False])
def test_input_ramp_starts_after_time_zero(slew, rising):
    cell = catalogue.cell("fa_mirror_x1")
    run = characterise.Run("B", (("A", 1), ("CI", 0)), slew, 0, rising)
    timing = characterise.schedule(run, cell, TYP)
    points = characterise.input_points(cell, run, TYP)

    for pin, wave in points.items():
        times = [time for time, _ in wave]
        assert times[0] == 0 and all(later > earlier for earlier, later in zip(times, times[1:])), pin
    ramp = points["B"]
    assert ramp[1][0] == pytest.approx(characterise.LEAD_NS)
    assert ramp[2][0] - ramp[1][0] == pytest.approx(characterise.ramp_ns(characterise.SLEWS_NS[slew]))
    assert (ramp[1][0] + ramp[2][0]) / 2 == pytest.approx(timing.middle)
    assert [volts for _, volts in ramp] == ([0, 0, 1.2, 1.2] if rising else [1.2, 1.2, 0, 0])
    assert {volts for _, volts in points["A"]} == {1.2} and {volts for _, volts in points["CI"]} == {0}


@pytest.mark.parametrize("rising, expected", [
    (True,  ["v(co) > 1.194", "v(s) < 0.006"]),
    (False, ["v(co) < 0.006", "v(s) > 1.194"]),
])
def test_run_ends_once_every_output_reaches_its_rail(rising, expected):
    cell = catalogue.cell("fa_mirror_x1")
    run = characterise.Run("B", (("A", 1), ("CI", 0)), 2, 0, rising)
    line = characterise.stop_line(cell, run, TYP)
    ramp_end = characterise.schedule(run, cell, TYP).ramp_end
    assert line == f"stop when time > {ramp_end * 1e-9:.9g} " + " ".join(f"when {item}" for item in expected)


def test_longest_step_follows_the_window():
    cell = catalogue.cell("maj3_x1")
    short = characterise.Run("A", (("B", 0), ("C", 1)), 0, 0, True)
    long = characterise.Run("A", (("B", 0), ("C", 1)), 6, 6, True)
    assert characterise.max_step_ps(short, cell, TYP) == characterise.STEP_PS
    timing = characterise.schedule(long, cell, TYP)
    assert characterise.max_step_ps(long, cell, TYP) == pytest.approx(1000 * (timing.stop - timing.middle) / 200)
    assert characterise.max_step_ps(long, cell, TYP) > characterise.STEP_PS


@pytest.mark.parametrize("window_ns, step_ps", [(4.999, 25.0), (5.0, 25.0), (5.002, 25.01)])
def test_longest_step_at_the_crossover(monkeypatch, window_ns, step_ps):
    # 200 steps of 25 ps fill 5 ns after the input's 50 % point
    monkeypatch.setattr(characterise, "window_ns", lambda slew, load, corner: window_ns)
    run = characterise.Run("A", (("B", 0), ("C", 1)), 0, 0, True)
    assert characterise.max_step_ps(run, catalogue.cell("maj3_x1"), TYP) == pytest.approx(step_ps)


# ==============================================================================
# Inputs moving together
# ==============================================================================

@pytest.mark.parametrize("name, count", [("maj3_x1", 20), ("fa_mirror_x1", 20), ("ha_x1", 2)])
def test_together_runs_move_two_or_more_inputs_and_switch_an_output(name, count):
    # ha_x1 01 to 10 switches nothing, so only 00 to 11 and back remain
    cell = catalogue.cell(name)
    found = characterise.together_runs(cell)
    assert len(found) == len(set(found)) == count
    for run in found:
        assert len(run.moved(cell)) >= 2 and characterise.switched_outputs(cell, run)


def test_inputs_moving_together_ramp_at_once():
    cell = catalogue.cell("maj3_x1")
    run = characterise.Together((0, 1, 1), (1, 0, 0))
    points = characterise.input_points(cell, run, TYP)
    assert points["B"] == points["C"]
    assert [volts for _, volts in points["A"]] == [0, 0, 1.2, 1.2]
    assert [volts for _, volts in points["B"]] == [1.2, 1.2, 0, 0]
    assert points["A"][2][0] - points["A"][1][0] == pytest.approx(characterise.RAMP_NS)
    assert [time for time, _ in points["A"]] == [time for time, _ in points["B"]]
    assert characterise.switched_outputs(cell, run) == {"X": False}


TOGETHER_TIMES = [time * 1e-9 for time in (0, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 3.0)]


def together_waves(first, second, output):
    """Waves of maj3_x1 011 to 000: first pin falls through 0.6 V at 1.0 ns, second at 1.1 ns."""
    return {"time": TOGETHER_TIMES, "v(a)": [0.0] * 8,
            f"v({first})": [1.2, 1.2, 0.6, 0.0, 0.0, 0.0, 0.0, 0.0],
            f"v({second})": [1.2, 1.2, 1.2, 0.6, 0.0, 0.0, 0.0, 0.0],
            "v(x)": output}


@pytest.mark.parametrize("first, second", [("b", "c"), ("c", "b")])
def test_together_delay_runs_from_the_last_input(first, second):
    cell, run = catalogue.cell("maj3_x1"), characterise.Together((0, 1, 1), (0, 0, 0))
    waves = together_waves(first, second, [1.2, 1.2, 1.2, 1.2, 1.2, 0.6, 0.0, 0.0])
    rising, delay = characterise.measure_together(cell, run, TYP, waves)["X"]
    assert not rising and delay == pytest.approx(0.2e-9, rel=1e-6, abs=0)


def test_together_delay_takes_the_last_output_crossing():
    cell, run = catalogue.cell("maj3_x1"), characterise.Together((0, 1, 1), (0, 0, 0))
    waves = together_waves("b", "c", [1.2, 1.2, 1.2, 0.0, 1.2, 0.6, 0.0, 0.0])
    assert characterise.measure_together(cell, run, TYP, waves)["X"][1] == pytest.approx(0.2e-9, rel=1e-6, abs=0)


def test_together_output_that_never_switches_fails():
    cell, run = catalogue.cell("maj3_x1"), characterise.Together((0, 1, 1), (0, 0, 0))
    waves = together_waves("b", "c", [0.0] * 8)
    with pytest.raises(CharacteriseError, match="X never falls through half VDD"):
        characterise.measure_together(cell, run, TYP, waves)


def test_together_output_off_its_rail_fails():
    cell, run = catalogue.cell("maj3_x1"), characterise.Together((0, 1, 1), (0, 0, 0))
    waves = together_waves("b", "c", [1.2, 1.2, 1.2, 1.2, 1.2, 0.6, 0.1, 0.1])
    with pytest.raises(CharacteriseError, match="0 V expected"):
        characterise.measure_together(cell, run, TYP, waves)


def test_together_record_is_sorted_by_output_and_edge():
    cell = catalogue.cell("fa_mirror_x1")
    together = [(characterise.Together((1, 1, 1), (0, 0, 0)), {"S": (False, 2e-10), "CO": (False, 1e-10)}),
                (characterise.Together((0, 0, 0), (1, 1, 0)), {"CO": (True, 1.5e-10)})]
    record = characterise.multi_input_record(cell, together)
    assert record["drive"].startswith("sg13g2_buf_1 from a 0.05 ns ramp into each input, 4 sg13g2_inv_1")
    assert [(entry["output"], entry["edge"], entry["before"], entry["after"], entry["delay"])
            for entry in record["switches"]] == [("CO", "fall", "111", "000", 0.1), ("CO", "rise", "000", "110", 0.15),
                                                 ("S", "fall", "111", "000", 0.2)]


# ==============================================================================
# Crossings and edges
# ==============================================================================

TIMES  = [0.0, 1e-9, 2e-9, 3e-9]
RISING = [0.0, 0.0, 1.2, 1.2]


def test_crossing_just_inside_window():
    assert characterise.crossing(TIMES, RISING, 0.6, True, 0, 1.5e-9 + 1e-15, "X") == pytest.approx(1.5e-9, rel=1e-6, abs=0)


def test_crossing_just_outside_window_fails():
    with pytest.raises(CharacteriseError, match="0 times"):
        characterise.crossing(TIMES, RISING, 0.6, True, 0, 1.5e-9 - 1e-15, "X")


def test_waveform_that_never_crosses_fails():
    with pytest.raises(CharacteriseError, match="X rises through 0.6 V 0 times"):
        characterise.crossing(TIMES, [0.0, 0.2, 0.5, 0.55], 0.6, True, 0, 3e-9, "X")


def test_crossing_in_the_wrong_direction_fails():
    with pytest.raises(CharacteriseError, match="falls"):
        characterise.crossing(TIMES, RISING, 0.6, False, 0, 3e-9, "X")


def test_glitch_fails():
    with pytest.raises(CharacteriseError, match="2 times"):
        characterise.crossing([0, 1, 2, 3, 4], [0, 1.2, 0, 1.2, 1.2], 0.6, True, 0, 4, "X")


@pytest.mark.parametrize("rising", [True, False])
def test_edge_of_a_ramp(rising):
    volts = [0.0, 1.2] if rising else [1.2, 0.0]
    middle, slew = characterise.edge([1e-9, 2e-9], volts, 1.2, rising, 0, 3e-9, "X")
    assert middle == pytest.approx(1.5e-9, rel=1e-6, abs=0)
    assert slew == pytest.approx(0.6e-9, rel=1e-6, abs=0)


def test_charge_less_standing_current():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    amperes = [-1e-6, -101e-6, -1e-6, -1e-6]
    assert characterise.charge(times, amperes, 0, 3e-9) == pytest.approx(100e-6 * 1e-9, rel=1e-6, abs=0)


def test_standing_current_is_taken_before_the_edge():
    # A run ends with its load still drawing a little; that current is not leakage.
    times = [0.0, 1e-9, 2e-9, 3e-9]
    amperes = [-1e-6, -101e-6, -11e-6, -6e-6]
    expected = (50e-6 + 55e-6 + 7.5e-6) * 1e-9
    assert characterise.charge(times, amperes, 0, 3e-9) == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("first, second", [(-5e-6, -1e-6), (-1e-6, -5e-6)])
def test_charge_windows_add_up(first, second):
    times, amperes = [0, 1, 2, 3, 4], [0, first, 0, second, 0]
    whole = characterise.charge(times, amperes, 0, 4)
    parts = characterise.charge(times, amperes, 0, 2) + characterise.charge(times, amperes, 2, 4)
    assert whole == pytest.approx(parts)
    assert whole == pytest.approx(-(first + second))


# ==============================================================================
# Garbled simulator output
# ==============================================================================

COLUMNS = ["v(a)", "i(vvdd)"]


def waves_file(tmp_path, text):
    path = tmp_path / "run0.txt"
    path.write_text(text)
    return path


def test_waves_read(tmp_path):
    path = waves_file(tmp_path, "time v(a) i(vvdd)\n0 0 0\n1e-9 1.2 -1e-6\n")
    waves = characterise.read_waves(path, COLUMNS, 1.0)
    assert waves["v(a)"] == [0.0, 1.2]


@pytest.mark.parametrize("text, message", [
    ("time v(a) i(vvdd)\n0 0 0\n0.998e-9 1.2 -1e-6\n",   "ends at"),
    ("time v(a) i(vvdd)\n0 0 0\n1e-9 1.2 nonsense\n",    "line 3"),
    ("time v(a) i(vvdd)\n0 0 0\n1e-9 1.2\n",             "line 3"),
    ("time v(a) i(vvdd)\n0 0 0\n1e-9 nan -1e-6\n",       "line 3"),
    ("time v(b) i(vvdd)\n0 0 0\n1e-9 1.2 -1e-6\n",       "columns"),
    ("",                                                 "columns"),
    ("time v(a) i(vvdd)\n0 0 0\n",                       "no waveform"),
])
def test_garbled_waves_fail(tmp_path, text, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_waves(waves_file(tmp_path, text), COLUMNS, 1.0)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(CharacteriseError, match="no waveform"):
        characterise.read_waves(tmp_path / "run9.txt", COLUMNS, 1.0)


def test_leakage_read(tmp_path):
    cell = catalogue.cell("maj3_x1")
    path = tmp_path / "leak0.txt"
    path.write_text("i(va) = 0\ni(vb) = 0\ni(vc) = 0\ni(vvdd) = -1.000000e-10\n")
    assert characterise.read_leakage(path, cell, {"A": 0, "B": 0, "C": 0}, 1.2) == pytest.approx(1.2e-10, rel=1e-6, abs=0)


@pytest.mark.parametrize("text, message", [
    ("i(va) = 0\ni(vb) = 0\ni(vc) = 0\n",                     "no current of VDD"),
    ("i(va) = 0\ni(vb) = 0\ni(vc) = 0\ni(vvdd) = garbage\n",  "cannot read"),
    ("",                                                      "no current"),
])
def test_garbled_leakage_fails(tmp_path, text, message):
    path = tmp_path / "leak0.txt"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_leakage(path, catalogue.cell("maj3_x1"), {"A": 0, "B": 0, "C": 0}, 1.2)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characterise.simulate(catalogue.cell("maj3_x1"), TYP, tmp_path / "maj3_x1.spice", tmp_path / "run")


def test_missing_corner_fails():
    with pytest.raises(CharacteriseError, match="no corner nokit_corner"):
        characterise.read_corner(LIMITS, "nokit_corner")


def test_command_line_failure_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, "-m", "wadsum.characterise", "maj3_x1",
                           "--corner", "typ_1p20V_25C", "--limits", str(LIMITS),
                           "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.json")],
                          cwd=REPO, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(REPO)))
    assert done.returncode != 0
    assert "no extracted netlist" in done.stderr
    assert not (tmp_path / "out.json").exists()


@pytest.mark.parametrize("arcs, states", [(2, 3), (3, 2)])
def test_command_line_counts_the_arcs_written(monkeypatch, capsys, tmp_path, arcs, states):
    record = {"arcs": [{}] * arcs, "leakage": [{}] * states}
    monkeypatch.setattr(characterise, "simulate", lambda cell, corner, netlist, folder: record)
    out = tmp_path / "out.json"
    characterise.main(["maj3_x1", "--corner", "typ_1p20V_25C", "--limits", str(LIMITS),
                       "--netlist", str(IDEAL), "--out", str(out)])
    printed = re.search(r", (\d+) arcs written to ", capsys.readouterr().out)
    assert printed and int(printed.group(1)) == len(json.loads(out.read_text())["arcs"]) == arcs


@pytest.mark.parametrize("share, settles", [(0.019, True), (0.021, False)])
def test_settled_limit(share, settles):
    cell = catalogue.cell("maj3_x1")
    waves = {"time": [0.0, 1e-9], "v(x)": [1.2, 1.2 * (1 - share)]}
    levels = {"A": 1, "B": 1, "C": 0}
    if settles:
        characterise.settled(cell, waves, levels, 1.2, 1e-9, "X")
    else:
        with pytest.raises(CharacteriseError, match="1.2 V expected"):
            characterise.settled(cell, waves, levels, 1.2, 1e-9, "X")


def test_unsettled_output_fails(monkeypatch, tmp_path):
    # A window far shorter than the output edge leaves the output between the rails.
    monkeypatch.setattr(characterise, "window_ns", lambda slew, load, corner: characterise.ramp_ns(slew) + 0.005)
    monkeypatch.setattr(characterise, "runs", lambda cell: [characterise.Run("A", (("B", 0), ("C", 1)), 0, 4, True)])
    with pytest.raises(CharacteriseError, match="expected"):
        characterise.simulate(catalogue.cell("maj3_x1"), TYP, IDEAL, tmp_path / "run")


# ==============================================================================
# Hand calculation on a cell of known charges
# ==============================================================================

@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return characterise.simulate(catalogue.cell("maj3_x1"), TYP, IDEAL, tmp_path_factory.mktemp("ideal"))


def test_capacitance_by_hand(ideal):
    # charge over swing of the bare input capacitors: 5, 3 and 2 fF
    for pin, farads in (("A", 5e-15), ("B", 3e-15), ("C", 2e-15)):
        for edge in ("rise", "fall"):
            assert ideal["capacitance"][pin][edge] * 1e-12 == pytest.approx(farads, rel=0.03, abs=0)


def test_energy_by_hand(ideal):
    # A rising output draws the load's and its own 2 fF from VDD; the load's
    # C V^2 is not internal, so 2 fF x 1.2 V squared is left. A fall draws nothing.
    for arc in ideal["arcs"]:
        assert arc["rise_power"][0][0] * 1e-12 == pytest.approx(2e-15 * 1.2 ** 2, rel=0.05, abs=0)
        assert abs(arc["fall_power"][0][0]) * 1e-12 < 0.1e-15


def test_leakage_by_hand(ideal):
    for state in ideal["leakage"]:
        assert state["value"] * 1e-12 == pytest.approx(1.2 ** 2 / 1e6, rel=0.001)


def test_delay_rises_with_load(ideal):
    for arc in ideal["arcs"]:
        for row in arc["cell_rise"]:
            assert row == sorted(row)


def edge_energy(monkeypatch, folder, run, extra_ns=None):
    cell = catalogue.cell("ha_x1")
    netlist = REPO / "build/extracted/ha_x1.spice"
    assert netlist.is_file(), f"{netlist} is built by make before the tests"
    with monkeypatch.context() as patch:
        patch.setattr(characterise, "runs", lambda cell: [run])
        patch.setattr(characterise, "together_runs", lambda cell: [])
        patch.setattr(characterise, "tables", lambda cell, corner, measured, leakage, multi_input: measured)
        if extra_ns is not None:
            window = characterise.window_ns
            patch.setattr(characterise, "stop_line", lambda cell, run, corner: "* held open")
            patch.setattr(characterise, "window_ns", lambda slew, load, corner: window(slew, load, corner) + extra_ns)
        (_, event), = characterise.simulate(cell, TYP, netlist, folder)
    return event["energy"]


def test_energy_tail_after_the_stop(monkeypatch, tmp_path):
    # Stack nodes keep drawing a few nA after the outputs settle; a run that
    # ends at its breakpoint leaves that tail out, and this bounds it.
    run = characterise.Run("B", (("A", 0),), 1, 0, True)
    stopped = edge_energy(monkeypatch, tmp_path / "stopped", run)
    held = edge_energy(monkeypatch, tmp_path / "held", run, extra_ns=20)
    assert 0.75 * held < stopped < held


# ==============================================================================
# Second simulation of the built Liberty
# ==============================================================================

SECOND = """\
* {title}
.lib {models} mos_{process}
{includes}
.temp {temp}
.option method=gear reltol=1e-4
vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
xdut {ports} {cell}
{loads}
.control
set num_threads=1
tran 0.1p 4n 0 1p
{measures}
quit
.endc
.end
"""


def second_simulation(folder, cell_name, netlist, pin, side, output, rising, slew_index, load_index):
    """(delay, slew) in ns of one edge, from a plain ngspice deck with .meas."""
    cell = catalogue.cell(cell_name)
    ramp, vdd = characterise.ramp_ns(characterise.SLEWS_NS[slew_index]), 1.2
    before, after = (0, vdd) if rising else (vdd, 0)
    sources = [f"v{pin.lower()} {pin.lower()} 0 pwl(0 {before} {1 - ramp / 2}n {before} {1 + ramp / 2}n {after})"]
    sources += [f"v{name.lower()} {name.lower()} 0 {level * vdd}" for name, level in side.items()]
    out_rising = cell.evaluate(output, side | {pin: int(rising)}) == 1
    low, high = 0.2 * vdd, 0.8 * vdd
    models, spiceinit = characterise.kit_paths()
    shutil.copy(spiceinit, folder / ".spiceinit")
    edge, out_edge = "rise" if rising else "fall", "rise" if out_rising else "fall"
    first, second = (low, high) if out_rising else (high, low)
    measures = [f"meas tran delay trig v({pin.lower()}) val=0.6 {edge}=1 targ v({output.lower()}) val=0.6 {out_edge}=1",
                f"meas tran slew trig v({output.lower()}) val={first} {out_edge}=1 "
                f"targ v({output.lower()}) val={second} {out_edge}=1"]
    (folder / "second.cir").write_text(SECOND.format(
        title="second simulation of one edge from its settled state", models=models, process="tt", temp=25, vdd=1.2,
        includes=f".include {netlist}", cell=cell.name, ports=" ".join(port.lower() for port in cell.ports),
        sources="\n".join(sources), measures="\n".join(measures),
        loads="\n".join(f"c{name.lower()} {name.lower()} 0 {characterise.loads_pf(cell)[load_index]}p" for name in cell.outputs)))
    done = subprocess.run(["ngspice", "-b", "second.cir"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    measured = dict(re.findall(r"^(delay|slew)\s*=\s*(\S+)", done.stdout, re.M))
    assert set(measured) == {"delay", "slew"}, done.stdout[-2000:]
    return float(measured["delay"]) * 1e9, float(measured["slew"]) * 1e9


def liberty_arc(path, cell, pin, related, when):
    library = parse_liberty(path.read_text())
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for pin_group in group.get_groups("pin"):
            if str(pin_group.args[0]).strip('"') != pin:
                continue
            for timing in pin_group.get_groups("timing"):
                if (str(timing["related_pin"]).strip('"'), str(timing.get("when", "")).strip('"')) == (related, when):
                    return timing
    raise AssertionError(f"{path} has no {cell} {related} to {pin} when {when}")


BUILT = REPO / "build/lib/wadsum_typ_1p20V_25C.lib"


@pytest.mark.parametrize("cell, pin, side, output, slew_index, load_index, apart", [
    # rise and fall slews differ by 25 % here, so a swapped edge misses
    ("maj3_x1",      "A",  {"B": 0, "C": 1}, "X", 2, 3, True),
    # a fall that reads 9 % fast when it follows a rise of the same input
    ("fa_mirror_x1", "CI", {"A": 1, "B": 1}, "S", 0, 0, False),
    # S through the NAND2, the OAI21 and the inverter
    ("ha_x1",        "A",  {"B": 1},         "S", 1, 2, False),
])
def test_liberty_against_second_simulation(tmp_path, cell, pin, side, output, slew_index, load_index, apart):
    netlist = REPO / f"build/extracted/{cell}.spice"
    for path in (BUILT, netlist):
        assert path.is_file(), f"{path} is built by make before the tests"
    when = "&".join(name if level else f"!{name}" for name, level in side.items())
    timing = liberty_arc(BUILT, cell, output, pin, when)
    sense = str(timing["timing_sense"])

    measured = {}
    for rising in (True, False):
        folder = tmp_path / ("rise" if rising else "fall")
        folder.mkdir()
        out_rising = rising == (sense == "positive_unate")
        measured["rise" if out_rising else "fall"] = second_simulation(
            folder, cell, netlist, pin, side, output, rising, slew_index, load_index)

    table = {name: timing.get_group(name).get_array("values")[slew_index][load_index]
             for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    for word in ("rise", "fall"):
        delay, slew = measured[word]
        assert table[f"cell_{word}"] == pytest.approx(delay, rel=0.02, abs=0.001)
        assert table[f"{word}_transition"] == pytest.approx(slew, rel=0.03, abs=0.001)
    if apart:
        assert abs(measured["rise"][1] / measured["fall"][1] - 1) > 0.06


# ==============================================================================
# Second simulation of the multi-input delays
# ==============================================================================

SLOW = characterise.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)


def together_simulation(folder, cell_name, corner, before, after, output):
    """Delay in ns from the last moving input's crossing, buffered inputs and inverter loads, by .meas."""
    cell, vdd = catalogue.cell(cell_name), corner.vdd
    levels = {pin: (int(old) * vdd, int(new) * vdd) for pin, old, new in zip(cell.inputs, before, after)}
    moving = [pin for pin, (old, new) in levels.items() if old != new]
    sources = []
    for pin, (old, new) in levels.items():
        sources += [f"v{pin.lower()}r {pin.lower()}r 0 pwl(0 {old} 1n {old} 1.05n {new})",
                    f"xb{pin.lower()} {pin.lower()} {pin.lower()}r vdd vss sg13g2_buf_1"]
    loads = [f"xl{name.lower()}{number} {name.lower()}l{number} {name.lower()} vdd vss sg13g2_inv_1"
             for name in cell.outputs for number in range(4)]
    out_rising = cell.evaluate(output, dict(zip(cell.inputs, map(int, after)))) == 1
    measures = [f"meas tran t{pin.lower()} when v({pin.lower()})={vdd / 2} {'fall' if old > new else 'rise'}=1"
                for pin, (old, new) in levels.items() if pin in moving]
    measures.append(f"meas tran tout when v({output.lower()})={vdd / 2} {'rise' if out_rising else 'fall'}=last")
    models, spiceinit = characterise.kit_paths()
    shutil.copy(spiceinit, folder / ".spiceinit")
    kit = characterise.kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    (folder / "together.cir").write_text(SECOND.format(
        title="second simulation of inputs that move together", models=models, process=corner.process,
        temp=f"{corner.temp:g}", vdd=f"{vdd:g}",
        includes=f".include {kit}\n.include {REPO / f'build/extracted/{cell.name}.spice'}", cell=cell.name,
        ports=" ".join(port.lower() for port in cell.ports), sources="\n".join(sources), loads="\n".join(loads),
        measures="\n".join(measures)))
    done = subprocess.run(["ngspice", "-b", "together.cir"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    measured = {name: float(value) for name, value in re.findall(r"^(t\w+)\s*=\s*(\S+)", done.stdout, re.M)}
    assert set(measured) == {f"t{pin.lower()}" for pin in moving} | {"tout"}, done.stdout[-2000:]
    return (measured["tout"] - max(measured[f"t{pin.lower()}"] for pin in moving)) * 1e9


def built_multi_input(corner, cell_name, output, edge):
    library = parse_liberty((REPO / f"build/lib/wadsum_{corner.name}.lib").read_text())
    cell = library.get_groups("cell", cell_name)[0]
    text = cell.get_groups("pin", output)[0][f"wadsum_multi_input_{edge}"]
    entries = {}
    for entry in filter(None, (part.strip() for part in str(getattr(text, "value", text)).split(","))):
        vectors, delay = entry.split()
        entries[tuple(vectors.split(">"))] = float(delay)
    return entries


# one change per output edge of each cell, both corners among them
@pytest.mark.parametrize("cell, corner, before, after, output, edge", [
    ("maj3_x1",      TYP,  "011", "000", "X",  "fall"),
    ("maj3_x1",      SLOW, "011", "000", "X",  "fall"),
    ("maj3_x1",      SLOW, "100", "111", "X",  "rise"),
    ("fa_mirror_x1", TYP,  "100", "111", "CO", "rise"),
    ("fa_mirror_x1", SLOW, "011", "000", "CO", "fall"),
    ("fa_mirror_x1", TYP,  "110", "001", "S",  "rise"),
    ("fa_mirror_x1", SLOW, "111", "000", "S",  "fall"),
    ("ha_x1",        TYP,  "11",  "00",  "CO", "fall"),
    ("ha_x1",        SLOW, "00",  "11",  "CO", "rise"),
], ids=lambda value: value.name if isinstance(value, characterise.Corner) else None)
def test_multi_input_delay_against_second_simulation(tmp_path, cell, corner, before, after, output, edge):
    for path in (REPO / f"build/lib/wadsum_{corner.name}.lib", REPO / f"build/extracted/{cell}.spice"):
        assert path.is_file(), f"{path} is built by make before the tests"
    listed = built_multi_input(corner, cell, output, edge)[before, after]
    assert listed == pytest.approx(together_simulation(tmp_path, cell, corner, before, after, output), rel=0.02)


def test_together_deck_has_the_benchs_drive():
    cell = catalogue.cell("fa_mirror_x1")
    batch = characterise.together_runs(cell)
    deck = characterise.together_deck(cell, SLOW, Path("cell.spice"), Path("models.lib"), batch)
    lines = deck.splitlines()
    assert ".lib models.lib mos_ss" in lines and ".temp 125" in lines and "vvdd vdd 0 1.08" in lines
    assert sorted(line.split()[0] for line in lines if line.endswith(f" {characterise.DRIVER}")) == \
        ["xbuf_a", "xbuf_b", "xbuf_ci"]
    assert len([line for line in lines if line.endswith(f" {characterise.LOAD}")]) == 2 * characterise.LOADS
    assert [line for line in lines if line.startswith("xdut ")] == ["xdut co s a b ci vdd vss fa_mirror_x1"]
    assert sum(line.startswith("tran ") for line in lines) == len(batch) == 20
    assert sum(line.startswith("alter @va_ramp[pwl]") for line in lines) == len(batch)
