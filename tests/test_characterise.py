# ------------------------------------------------------------------------------
# test_characterise.py  characteriser measurements and second simulations
# ------------------------------------------------------------------------------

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
    grid = len(characterise.SLEWS_NS) * len(characterise.LOADS_PF)
    assert len(characterise.runs(cell)) == 3 * (2 * grid + 2)


def test_ramp_gives_the_slew_between_thresholds():
    assert characterise.ramp_ns(0.06) == pytest.approx(0.1)


# ==============================================================================
# Crossings and edges
# ==============================================================================

TIMES  = [0.0, 1e-9, 2e-9, 3e-9]
RISING = [0.0, 0.0, 1.2, 1.2]


def test_crossing_just_inside_window():
    assert characterise.crossing(TIMES, RISING, 0.6, True, 0, 1.5e-9 + 1e-15, "X") == pytest.approx(1.5e-9)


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
    assert middle == pytest.approx(1.5e-9)
    assert slew == pytest.approx(0.6e-9)


def test_charge_less_standing_current():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    amperes = [-1e-6, -101e-6, -1e-6, -1e-6]
    assert characterise.charge(times, amperes, 0, 3e-9) == pytest.approx(100e-6 * 1e-9)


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
    ("time v(a) i(vvdd)\n0 0 0\n0.5e-9 1.2 -1e-6\n",     "ends at"),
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
    assert characterise.read_leakage(path, cell, {"A": 0, "B": 0, "C": 0}, 1.2) == pytest.approx(1.2e-10)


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
    monkeypatch.setattr(characterise, "runs", lambda cell: [characterise.Run("A", (("B", 0), ("C", 1)), 0, 4)])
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
            assert ideal["capacitance"][pin][edge] * 1e-12 == pytest.approx(farads, rel=0.03)


def test_energy_by_hand(ideal):
    # A rising output draws the load's and its own 2 fF from VDD; the load's
    # C V^2 is not internal, so 2 fF x 1.2 V squared is left. A fall draws nothing.
    for arc in ideal["arcs"]:
        assert arc["rise_power"][0][0] * 1e-12 == pytest.approx(2e-15 * 1.2 ** 2, rel=0.05)
        assert abs(arc["fall_power"][0][0]) * 1e-12 < 0.1e-15


def test_leakage_by_hand(ideal):
    for state in ideal["leakage"]:
        assert state["value"] * 1e-12 == pytest.approx(1.2 ** 2 / 1e6, rel=0.001)


def test_delay_rises_with_load(ideal):
    for arc in ideal["arcs"]:
        for row in arc["cell_rise"]:
            assert row == sorted(row)


# ==============================================================================
# Second simulation of the built Liberty
# ==============================================================================

SECOND = """\
* second simulation of maj3_x1 A to X with B low and C high
.lib {models} mos_tt
.include {netlist}
.temp 25
.option method=gear reltol=1e-4
vvdd vdd 0 1.2
vvss vss 0 0
va a 0 pwl(0 0 {start}n 0 {end}n 1.2 {back}n 1.2 {down}n 0)
vb b 0 0
vc c 0 1.2
xdut x a b c vdd vss maj3_x1
cload x 0 {load}p
.control
set num_threads=1
tran 0.1p {stop}n 0 1p
meas tran rise_delay trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
meas tran rise_slew  trig v(x) val=0.24 rise=1 targ v(x) val=0.96 rise=1
meas tran fall_delay trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
meas tran fall_slew  trig v(x) val=0.96 fall=1 targ v(x) val=0.24 fall=1
quit
.endc
.end
"""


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


def test_liberty_against_second_simulation(tmp_path):
    built = REPO / "build/lib/wadsum_typ_1p20V_25C.lib"
    netlist = REPO / "build/extracted/maj3_x1.spice"
    for path in (built, netlist):
        assert path.is_file(), f"{path} is built by make before the tests"
    slew_index, load_index = 2, 3
    slew, load = characterise.SLEWS_NS[slew_index], characterise.LOADS_PF[load_index]
    ramp = characterise.ramp_ns(slew)

    models, spiceinit = characterise.kit_paths()
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    (tmp_path / "second.cir").write_text(SECOND.format(
        models=models, netlist=netlist, load=load, start=1.0 - ramp / 2, end=1.0 + ramp / 2,
        back=4.0 - ramp / 2, down=4.0 + ramp / 2, stop=7.0))
    done = subprocess.run(["ngspice", "-b", "second.cir"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    measured = {name: float(value) * 1e9 for name, value in
                re.findall(r"^(rise_delay|rise_slew|fall_delay|fall_slew)\s*=\s*(\S+)", done.stdout, re.M)}
    assert len(measured) == 4, done.stdout[-2000:]

    timing = liberty_arc(built, "maj3_x1", "X", "A", "!B&C")
    table = {name: timing.get_group(name).get_array("values")[slew_index][load_index]
             for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    assert table["cell_rise"] == pytest.approx(measured["rise_delay"], rel=0.02)
    assert table["rise_transition"] == pytest.approx(measured["rise_slew"], rel=0.03)
    assert table["cell_fall"] == pytest.approx(measured["fall_delay"], rel=0.02)
    assert table["fall_transition"] == pytest.approx(measured["fall_slew"], rel=0.03)

    # the point is chosen so that a swapped edge would miss
    assert abs(measured["rise_slew"] / measured["fall_slew"] - 1) > 0.06
