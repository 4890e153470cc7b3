# ------------------------------------------------------------------------------
# test_views.py  Liberty and Verilog writers on synthetic results
# ------------------------------------------------------------------------------

import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from wadsum import catalogue, liberty, verilog

REPO = Path(__file__).resolve().parent.parent
LEF = REPO / "tests/cases/adders.lef"

SLEWS = [0.02, 0.06, 0.18, 0.5, 1.2]
LOADS = [0.001, 0.0035, 0.01, 0.025, 0.06]

CORNERS = {
    "typ_1p20V_25C":   {"name": "typ_1p20V_25C",   "process": "tt", "vdd": 1.2,  "temp": 25.0},
    "slow_1p08V_125C": {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temp": 125.0},
    "fast_1p32V_m40C": {"name": "fast_1p32V_m40C", "process": "ff", "vdd": 1.32, "temp": -40.0},
}

# Rise over fall and overall scale per corner, so a swapped branch or edge shows.
RISE_OVER_FALL = {"typ_1p20V_25C": 1.3, "slow_1p08V_125C": 2.0, "fast_1p32V_m40C": 0.8}
SCALE          = {"typ_1p20V_25C": 1.0, "slow_1p08V_125C": 1.6, "fast_1p32V_m40C": 0.7}


# ==============================================================================
# Synthetic characterisation
# ==============================================================================

def grid(base, per_slew=0.5, per_load=4.0):
    return [[base + per_slew * slew + per_load * load for load in LOADS] for slew in SLEWS]


def arc(output, related, when, sense, fall, rise, energy=0.0):
    return {
        "output": output, "related": related, "when": when, "sense": sense,
        "cell_rise": rise, "rise_transition": [[2 * v for v in row] for row in rise],
        "cell_fall": fall, "fall_transition": [[2 * v for v in row] for row in fall],
        "rise_power": grid(0.004 + energy, 0.001, 0.01), "fall_power": grid(0.003 + energy, 0.001, 0.01),
    }


def characterisation(name, corner="typ_1p20V_25C", cell=None):
    """Results shaped as wadsum.characterise writes them; every arc's base delay is its own."""
    cell = cell or catalogue.cell(name)
    ratio, scale = RISE_OVER_FALL[corner], SCALE[corner]
    arcs = []
    for position, output in enumerate(cell.outputs):
        for index, related in enumerate(cell.inputs):
            side = [pin for pin in cell.inputs if pin != related]
            for value in range(2 ** len(side)):
                when = {pin: (value >> (len(side) - 1 - bit)) & 1 for bit, pin in enumerate(side)}
                low = cell.evaluate(output, {**when, related: 0})
                high = cell.evaluate(output, {**when, related: 1})
                if low == high:
                    continue
                base = scale * (0.03 + 0.02 * position + 0.01 * index + 0.004 * value)
                fall = grid(base)
                rise = [[ratio * v for v in row] for row in fall]
                arcs.append(arc(output, related, when, "positive_unate" if high else "negative_unate", fall, rise,
                                energy=0.0005 * value))

    return {
        "multi_input": multi_input(cell, corner),
        "generator": "wadsum.characterise",
        "cell": name,
        "footprint": cell.footprint,
        "drive": cell.drive,
        "corner": dict(CORNERS[corner]),
        "netlist": f"build/extracted/{name}.spice",
        "inputs": list(cell.inputs),
        "outputs": dict(cell.outputs),
        "slews": list(SLEWS),
        "loads": list(LOADS),
        "arcs": arcs,
        "capacitance": {pin: {"rise": 0.0021 + 0.0001 * i, "fall": 0.0019 + 0.0001 * i}
                        for i, pin in enumerate(cell.inputs)},
        "leakage": [{"when": state, "value": 30.0 + 2 * i} for i, state in enumerate(cell.vectors())],
    }


DRIVE = "sg13g2_buf_1 from a 0.05 ns ramp into each input, 4 sg13g2_inv_1 inputs on each output"


def multi_input(cell, corner):
    """A delay per output switch of every transition that moves two or more inputs.

    Each is below the cell's single-input delays, distinct, and its rise is
    RISE_OVER_FALL times the fall it would have."""
    ratio, scale = RISE_OVER_FALL[corner], SCALE[corner]
    states = ["".join(map(str, levels.values())) for levels in cell.vectors()]
    switches = []
    for number, (before, after) in enumerate((b, a) for b in states for a in states):
        if sum(x != y for x, y in zip(before, after)) < 2:
            continue
        for position, output in enumerate(cell.outputs):
            old, new = (cell.evaluate(output, dict(zip(cell.inputs, map(int, vector)))) for vector in (before, after))
            if old != new:
                fall = scale * (0.03 + 0.0005 * number + 0.001 * position)
                switches.append({"before": before, "after": after, "output": output,
                                 "edge": "rise" if new else "fall", "delay": ratio * fall if new else fall})
    return {"drive": DRIVE, "switches": switches}


def save(folder, data, stem=None):
    path = Path(folder) / f"{stem or data['cell'] + '_' + data['corner']['name']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    return path


# ==============================================================================
# Running the writers
# ==============================================================================

def run_liberty(capsys, out, *paths, lef=LEF):
    code = liberty.main(["--lef", str(lef), "--out", str(out), *map(str, paths)])
    return code, capsys.readouterr().err


def run_verilog(capsys, out, *libraries, slew=0.04, load=0.0115):
    code = verilog.main(["--slew", str(slew), "--load", str(load), "--out", str(out), *map(str, libraries)])
    return code, capsys.readouterr().err


def write_library(capsys, folder, corner="typ_1p20V_25C", cells=("fa_mirror_x1", "maj3_x1"), multi=True):
    folder = Path(folder)
    records = [characterisation(name, corner) for name in cells]
    for record in records:
        if not multi:
            record["multi_input"]["switches"] = []
    paths = [save(folder, record) for record in records]
    out = folder / f"wadsum_{corner}.lib"
    code, error = run_liberty(capsys, out, *paths)
    assert code == 0, error
    return out


def library_cell(path, name):
    return parse_liberty(Path(path).read_text()).get_groups("cell", name)[0]


def timing_groups(cell, output, related):
    pin = cell.get_groups("pin", output)[0]
    return [t for t in pin.get_groups("timing") if t["related_pin"].value == related]


def default_group(cell, output, related):
    groups = [t for t in timing_groups(cell, output, related) if "when" not in t]
    assert len(groups) == 1
    return groups[0]


def values(group, name):
    return group.get_groups(name)[0].get_array("values")


def expect_failure(code, error, message):
    assert code != 0
    assert message in error, error
    assert len(error.strip().splitlines()) == 1, error


# ==============================================================================
# Liberty: library and cells
# ==============================================================================

def test_library_header_and_units(capsys, tmp_path):
    out = write_library(capsys, tmp_path)
    text = out.read_text()
    library = parse_liberty(text)

    assert library.args == ["wadsum_typ_1p20V_25C"]
    assert text.startswith("/*\n * wadsum_typ_1p20V_25C, written by wadsum.liberty from\n"
                           f" *   {tmp_path}/fa_mirror_x1_typ_1p20V_25C.json\n"
                           f" *   {tmp_path}/maj3_x1_typ_1p20V_25C.json\n */\n")
    for key, value in (("delay_model", "table_lookup"), ("time_unit", "1ns"), ("voltage_unit", "1V"),
                       ("current_unit", "1uA"), ("leakage_power_unit", "1pW"),
                       ("pulling_resistance_unit", "1kohm"), ("default_operating_conditions", "typ_1p20V_25C")):
        assert str(library[key]).strip('"') == value
    assert "capacitive_load_unit (1,pf);" in text
    assert library["nom_voltage"] == 1.2 and library["nom_temperature"] == 25 and library["nom_process"] == 1
    assert library["default_max_transition"] == 1.2
    assert library["default_max_capacitance"] == 0.06
    assert library["in_place_swap_mode"] == "match_footprint"
    for key, value in liberty.DEFAULTS:
        assert str(library[key]) == value
    for key in ("input_threshold_pct", "output_threshold_pct"):
        assert library[f"{key}_rise"] == library[f"{key}_fall"] == 50
    assert library["slew_lower_threshold_pct_rise"] == 20 and library["slew_upper_threshold_pct_fall"] == 80
    assert "voltage_map (VDD, 1.2);" in text and "voltage_map (VSS, 0);" in text

    delay = library.get_groups("lu_table_template", "delay_5x5ds1")[0]
    power = library.get_groups("power_lut_template", "power_5x5ds1")[0]
    assert delay["variable_1"] == "input_net_transition"
    assert power["variable_1"] == "input_transition_time"
    for template in (delay, power):
        assert template["variable_2"] == "total_output_net_capacitance"
        assert template.get_array("index_1").ravel().tolist() == SLEWS
        assert template.get_array("index_2").ravel().tolist() == LOADS


def test_cell_area_pins_and_leakage(capsys, tmp_path):
    cell = library_cell(write_library(capsys, tmp_path), "maj3_x1")

    assert cell["area"] == pytest.approx(4.32 * 3.78)
    assert cell["cell_footprint"].value == "maj3"
    leakage = cell.get_groups("leakage_power")
    assert [g["when"].value for g in leakage][:3] == ["!A&!B&!C", "!A&!B&C", "!A&B&!C"]
    assert [g["value"] for g in leakage] == [30.0 + 2 * i for i in range(8)]
    assert cell["cell_leakage_power"] == pytest.approx(37.0)
    assert {g.args[0]: g["pg_type"] for g in cell.get_groups("pg_pin")} == {
        "VDD": "primary_power", "VSS": "primary_ground"}

    assert [p.args[0] for p in cell.get_groups("pin")] == ["X", "A", "B", "C"]
    pin = cell.get_groups("pin", "B")[0]
    assert pin["direction"].value == "input"
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == (0.0022, 0.002)
    assert pin["capacitance"] == pytest.approx(0.0021)
    assert pin["max_transition"] == 1.2
    assert pin["related_power_pin"].value == "VDD" and pin["related_ground_pin"].value == "VSS"
    output = cell.get_groups("pin", "X")[0]
    assert output["function"].value == "((A&B)|(A&C)|(B&C))"
    assert (output["min_capacitance"], output["max_capacitance"]) == (0.001, 0.06)


def test_timing_and_power_groups(capsys, tmp_path):
    cell = library_cell(write_library(capsys, tmp_path), "fa_mirror_x1")
    pin = cell.get_groups("pin", "S")[0]

    order = [(t["related_pin"].value, t["when"].value if "when" in t else None) for t in pin.get_groups("timing")]
    assert order[:5] == [("A", None), ("A", "!B&!CI"), ("A", "!B&CI"), ("A", "B&!CI"), ("A", "B&CI")]
    assert [related for related, _ in order] == ["A"] * 5 + ["B"] * 5 + ["CI"] * 5

    group = timing_groups(cell, "S", "B")[2]
    assert group["when"].value == "!A&CI"
    assert group["sdf_cond"].value == "A == 1'b0 && CI == 1'b1"
    assert group["timing_sense"] == "negative_unate" and group["timing_type"] == "combinational"
    assert values(group, "cell_rise") == pytest.approx(1.3 * values(group, "cell_fall"))

    power = pin.get_groups("internal_power")
    assert [(g["related_pin"].value, "when" in g) for g in power] == (
        [("A", True)] * 4 + [("A", False)] + [("B", True)] * 4 + [("B", False)] + [("CI", True)] * 4 + [("CI", False)])
    assert values(power[0], "rise_power")[0][0] == pytest.approx(0.004 + 0.001 * 0.02 + 0.01 * 0.001)
    assert [len(timing_groups(cell, "CO", pin)) for pin in ("A", "B", "CI")] == [3, 3, 3]


def test_multi_input_delays_as_attributes(capsys, tmp_path):
    out = write_library(capsys, tmp_path, cells=("fa_mirror_x1",))
    text = out.read_text()
    for name, group, kind in (("wadsum_multi_input_pins", "cell", "string"),
                              ("wadsum_multi_input_drive", "cell", "string"),
                              ("wadsum_multi_input_rise", "pin", "string"),
                              ("wadsum_multi_input_fall", "pin", "string")):
        assert f"  define ({name}, {group}, {kind});\n" in text
    cell = library_cell(out, "fa_mirror_x1")
    assert cell["wadsum_multi_input_pins"].value == "A B CI"
    assert cell["wadsum_multi_input_drive"].value == DRIVE

    record = characterisation("fa_mirror_x1")["multi_input"]["switches"]
    for output in ("CO", "S"):
        for edge in ("rise", "fall"):
            listed = multi_entries(cell, output, edge)
            expected = {(entry["before"], entry["after"]): entry["delay"] for entry in record
                        if (entry["output"], entry["edge"]) == (output, edge)}
            assert listed.keys() == expected.keys() and listed
            for key, delay in expected.items():
                assert listed[key] == pytest.approx(delay, rel=1e-5)


def test_cell_without_multi_input_changes_has_empty_lists(capsys, tmp_path):
    out = write_library(capsys, tmp_path, cells=("maj3_x1",), multi=False)
    pin = library_cell(out, "maj3_x1").get_groups("pin", "X")[0]
    assert (pin["wadsum_multi_input_rise"].value, pin["wadsum_multi_input_fall"].value) == ("", "")


def test_output_is_repeatable(capsys, tmp_path):
    first = write_library(capsys, tmp_path).read_bytes()
    second = write_library(capsys, tmp_path).read_bytes()
    assert first == second
    assert "date" not in first.decode().lower()


# ==============================================================================
# Liberty: slowest side state
# ==============================================================================

CROSSING = (grid(0.10, per_slew=0.5), grid(0.12, per_slew=0.3))


def majority_with(first_sense, second_sense, reverse):
    data = characterisation("maj3_x1")
    pair = [a for a in data["arcs"] if a["output"] == "X" and a["related"] == "A"]
    assert [a["when"] for a in pair] == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    for entry, table, sense in zip(pair, CROSSING, (first_sense, second_sense)):
        entry.update(cell_fall=table, cell_rise=[[3 * v for v in row] for row in table], sense=sense)
    if reverse:
        data["arcs"].reverse()
    return data


@pytest.mark.parametrize("reverse", [False, True], ids=["ascending", "descending"])
def test_slowest_state_is_elementwise_maximum(capsys, tmp_path, reverse):
    path = save(tmp_path, majority_with("positive_unate", "positive_unate", reverse))
    code, error = run_liberty(capsys, tmp_path / "out.lib", path)
    assert code == 0, error
    cell = library_cell(tmp_path / "out.lib", "maj3_x1")

    expected = np.maximum(*CROSSING)
    assert (expected > CROSSING[0]).any() and (expected > CROSSING[1]).any()
    group = default_group(cell, "X", "A")
    assert values(group, "cell_fall") == pytest.approx(expected)
    assert values(group, "cell_rise") == pytest.approx(3 * expected)
    assert group["timing_sense"] == "positive_unate"
    assert [t["when"].value for t in timing_groups(cell, "X", "A")[1:]] == ["!B&C", "B&!C"]


def power_groups(cell, output, related):
    pin = cell.get_groups("pin", output)[0]
    groups = [g for g in pin.get_groups("internal_power") if g["related_pin"].value == related]
    return [g for g in groups if "when" in g], [g for g in groups if "when" not in g]


@pytest.mark.parametrize("reverse", [False, True], ids=["ascending", "descending"])
def test_power_without_when_is_the_mean(capsys, tmp_path, reverse):
    data = characterisation("maj3_x1")
    pair = [a for a in data["arcs"] if a["output"] == "X" and a["related"] == "A"]
    pair[0]["rise_power"], pair[1]["rise_power"] = grid(0.002), grid(0.010, per_slew=0.3)
    if reverse:
        data["arcs"].reverse()
    code, error = run_liberty(capsys, tmp_path / "out.lib", save(tmp_path, data))
    assert code == 0, error

    conditional, plain = power_groups(library_cell(tmp_path / "out.lib", "maj3_x1"), "X", "A")
    assert len(conditional) == 2 and len(plain) == 1
    expected = (np.array(grid(0.002)) + np.array(grid(0.010, per_slew=0.3))) / 2
    assert values(plain[0], "rise_power") == pytest.approx(expected)
    falls = [values(group, "fall_power") for group in conditional]
    assert not np.allclose(*falls)
    assert values(plain[0], "fall_power") == pytest.approx((falls[0] + falls[1]) / 2)


@pytest.mark.parametrize("senses", [("positive_unate", "negative_unate"), ("negative_unate", "positive_unate")])
def test_mixed_senses_give_non_unate(capsys, tmp_path, senses):
    path = save(tmp_path, majority_with(*senses, reverse=False))
    code, error = run_liberty(capsys, tmp_path / "out.lib", path)
    assert code == 0, error
    cell = library_cell(tmp_path / "out.lib", "maj3_x1")
    assert default_group(cell, "X", "A")["timing_sense"] == "non_unate"
    assert default_group(cell, "X", "B")["timing_sense"] == "positive_unate"


def test_arc_order_does_not_change_library(capsys, tmp_path):
    texts = []
    for reverse in (False, True):
        path = save(tmp_path, majority_with("positive_unate", "negative_unate", reverse), stem="maj3_x1")
        code, error = run_liberty(capsys, tmp_path / "out.lib", path)
        assert code == 0, error
        texts.append((tmp_path / "out.lib").read_text())
    assert texts[0] == texts[1]


# ==============================================================================
# Liberty: bad input
# ==============================================================================

def truncated(folder):
    path = save(folder, characterisation("maj3_x1"))
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    return [path]


def missing_file(folder):
    return [save(folder, characterisation("maj3_x1")), Path(folder) / "fa_mirror_x1_typ_1p20V_25C.json"]


def missing_key(folder):
    data = characterisation("maj3_x1")
    del data["arcs"][3]["fall_transition"]
    return [save(folder, data)]


def missing_corner_key(folder):
    data = characterisation("maj3_x1")
    del data["corner"]["vdd"]
    return [save(folder, data)]


def short_table(folder):
    data = characterisation("maj3_x1")
    data["arcs"][0]["cell_rise"].pop()
    return [save(folder, data)]


def ragged_table(folder):
    data = characterisation("maj3_x1")
    data["arcs"][0]["rise_power"][2].append(0.1)
    return [save(folder, data)]


def text_in_table(folder):
    data = characterisation("maj3_x1")
    data["arcs"][0]["cell_fall"][1][1] = "0.2"
    return [save(folder, data)]


def unsorted_slews(folder):
    data = characterisation("maj3_x1")
    data["slews"][3], data["slews"][4] = data["slews"][4], data["slews"][3]
    return [save(folder, data)]


def mixed_corners(folder):
    return [save(folder, characterisation("maj3_x1")), save(folder, characterisation("fa_mirror_x1", "slow_1p08V_125C"))]


def absent_from_lef(folder):
    data = characterisation("maj3_x1")
    data["cell"] = "maj3_x2"
    return [save(folder, data)]


def missing_leakage_state(folder):
    data = characterisation("maj3_x1")
    data["leakage"].pop(5)
    return [save(folder, data)]


def side_state_off_pins(folder):
    data = characterisation("maj3_x1")
    data["arcs"][0]["when"] = {"B": 0, "D": 1}
    return [save(folder, data)]


def repeated_arc(folder):
    data = characterisation("maj3_x1")
    data["arcs"].append(data["arcs"][0])
    return [save(folder, data)]


def repeated_cell(folder):
    path = save(folder, characterisation("maj3_x1"))
    return [path, path]


def unknown_sense(folder):
    data = characterisation("maj3_x1")
    data["arcs"][0]["sense"] = "non_unate"
    return [save(folder, data)]


def missing_footprint(folder):
    data = characterisation("maj3_x1")
    del data["footprint"]
    return [save(folder, data)]


def with_value(key, value):
    def builder(folder):
        data = characterisation("maj3_x1")
        data[key] = value
        return [save(folder, data)]
    builder.__name__ = f"{key}_{value}".replace(" ", "_")
    return builder


def loads_apart_in_one_drive(folder):
    data = characterisation("fa_mirror_x1")
    data["loads"] = [*LOADS[:-1], 0.07]
    return [save(folder, characterisation("maj3_x1")), save(folder, data)]


def with_switch(key, value):
    def builder(folder):
        data = characterisation("maj3_x1")
        data["multi_input"]["switches"][2][key] = value
        return [save(folder, data)]
    builder.__name__ = f"switch_{key}_{value}".replace(" ", "_")
    return builder


def missing_multi_input(folder):
    data = characterisation("maj3_x1")
    del data["multi_input"]
    return [save(folder, data)]


def repeated_switch(folder):
    data = characterisation("maj3_x1")
    data["multi_input"]["switches"].append(dict(data["multi_input"]["switches"][0]))
    return [save(folder, data)]


def quoted_drive(folder):
    data = characterisation("maj3_x1")
    data["multi_input"]["drive"] = 'four "inv_1" loads'
    return [save(folder, data)]


JSON_FAULTS = [
    (missing_multi_input,   "no key 'multi_input'"),
    (with_switch("before", "01"),      "'01' is not a level for each of A B C"),
    (with_switch("after", "0x1"),      "'0x1' is not a level for each of A B C"),
    (with_switch("after", "010"),      "moves fewer than two inputs"),
    (with_switch("output", "Y"),       "output Y is not an output of maj3_x1"),
    (with_switch("edge", "up"),        "edge 'up' is not rise or fall"),
    (with_switch("delay", 0),          "delay 0.0 is not positive"),
    (with_switch("delay", "fast"),     "'fast' is not a number"),
    (repeated_switch,       "given twice"),
    (quoted_drive,          "is not a plain description"),
    (missing_footprint,     "no key 'footprint'"),
    (with_value("footprint", "maj 3"), "footprint 'maj 3' is not a lower-case function name"),
    (with_value("drive", 0),           "drive 0 is not a positive whole number"),
    (with_value("drive", "1"),         "drive '1' is not a positive whole number"),
    (loads_apart_in_one_drive, "loads differ from"),
    (truncated,             "not valid JSON"),
    (missing_file,          "fa_mirror_x1_typ_1p20V_25C.json: no such file"),
    (missing_key,           "arc B -> X when A&!C: no key 'fall_transition'"),
    (missing_corner_key,    "corner: no key 'vdd'"),
    (short_table,           "cell_rise is 4 x 5, expected 5 x 5 (slews x loads)"),
    (ragged_table,          "rise_power is 5 x 5/6, expected 5 x 5"),
    (text_in_table,         "'0.2' is not a number"),
    (unsorted_slews,        "slews must be positive and strictly increasing"),
    (mixed_corners,         "mixed corners"),
    (absent_from_lef,       "cell maj3_x2 is not a macro of"),
    (missing_leakage_state, "no leakage for A&!B&C"),
    (side_state_off_pins,   "arc A -> X: state over B, D, expected B, C"),
    (repeated_arc,          "given twice for one state"),
    (repeated_cell,         "cell maj3_x1 given twice"),
    (unknown_sense,         "sense 'non_unate' is not"),
]


@pytest.mark.parametrize("builder, message", JSON_FAULTS, ids=[f[0].__name__ for f in JSON_FAULTS])
def test_bad_characterisation_fails(capsys, tmp_path, builder, message):
    out = tmp_path / "out.lib"
    expect_failure(*run_liberty(capsys, out, *builder(tmp_path)), message)
    assert not out.exists()


def test_each_drive_has_its_own_template(capsys, tmp_path):
    lef = tmp_path / "drives.lef"
    lef.write_text(LEF.read_text().replace("END LIBRARY", "MACRO maj3_x2\n  SIZE 5.76 BY 3.78 ;\nEND maj3_x2\n\nEND LIBRARY"))
    double = characterisation("maj3_x1")
    double.update(cell="maj3_x2", drive=2, loads=[LOADS[0], *(2 * load for load in LOADS[1:])])
    code, error = run_liberty(capsys, tmp_path / "out.lib", save(tmp_path, characterisation("maj3_x1")),
                              save(tmp_path, double), lef=lef)
    assert code == 0, error

    library = parse_liberty((tmp_path / "out.lib").read_text())
    templates = {group.args[0]: group.get_array("index_2").ravel().tolist()
                 for group in library.get_groups("lu_table_template")}
    assert templates == {"delay_5x5ds1": LOADS, "delay_5x5ds2": [0.001, 0.007, 0.02, 0.05, 0.12]}
    assert library["default_max_capacitance"] == 0.06
    output = library_cell(tmp_path / "out.lib", "maj3_x2").get_groups("pin", "X")[0]
    assert output["max_capacitance"] == 0.12
    assert output.get_groups("timing")[0].get_groups("cell_rise")[0].args == ["delay_5x5ds2"]


def test_missing_lef_fails(capsys, tmp_path):
    path = save(tmp_path, characterisation("maj3_x1"))
    expect_failure(*run_liberty(capsys, tmp_path / "out.lib", path, lef=tmp_path / "none.lef"), "no such LEF file")


def test_command_line_failure_exits_non_zero(tmp_path):
    command = [sys.executable, "-m", "wadsum.liberty", "--lef", str(LEF), "--out", str(tmp_path / "out.lib"),
               *map(str, truncated(tmp_path))]
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("liberty: error: ") and "not valid JSON" in result.stderr


# ==============================================================================
# Liberty: other readers
# ==============================================================================

def test_opensta_reads_library(capsys, tmp_path):
    out = write_library(capsys, tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {out}\n"
                      "puts \"CELLS [llength [get_lib_cells */*]]\"\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=tmp_path,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "CELLS 2" in log, log
    assert not re.search(r"warning|error", log, re.I), log


def test_yosys_reads_library(capsys, tmp_path):
    out = write_library(capsys, tmp_path)
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {out}"], cwd=tmp_path,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "ERROR" not in log and "Warning" not in log, log
    assert "Imported 2 cell types from liberty file." in log, log


# ==============================================================================
# Verilog: interpolation
# ==============================================================================

HAND_SLEWS  = [0.1, 0.3]
HAND_LOADS  = [0.01, 0.02, 0.04]
HAND_VALUES = [[1.0, 2.0, 4.0],
               [3.0, 5.0, 9.0]]


@pytest.mark.parametrize("slew, load, expected", [
    (0.1,  0.01,  1.0),
    (0.3,  0.04,  9.0),
    (0.3,  0.02,  5.0),
    (0.2,  0.03,  5.0),    # (2 + 4) / 2 and (5 + 9) / 2, then halfway
    (0.15, 0.015, 2.125),  # 1.5 at slew 0.1, 4 at slew 0.3, a quarter of the way
])
def test_bilinear_by_hand(slew, load, expected):
    assert verilog.interpolate(HAND_SLEWS, HAND_LOADS, HAND_VALUES, slew, load) == pytest.approx(expected)


@pytest.mark.parametrize("slew, load", [(0.0999, 0.02), (0.3001, 0.02), (0.2, 0.00999), (0.2, 0.0401)])
def test_bilinear_outside_fails(slew, load):
    with pytest.raises(verilog.VerilogError, match="outside the table"):
        verilog.interpolate(HAND_SLEWS, HAND_LOADS, HAND_VALUES, slew, load)


def branch_lines(text, module):
    """(branch, line) of one module's lines; branch None outside corner branches."""
    body = re.search(rf"module {module} \(.*?endmodule", text, re.S).group(0)
    branch = None
    for line in body.splitlines():
        line = line.strip()
        if line.startswith(("`ifdef", "`elsif")):
            branch = line.split()[1]
        elif line == "`else":
            branch = "default"
        elif line == "`endif":
            branch = None
        yield branch, line


def specify_paths(text, module):
    """(branch, condition, related, output) -> (rise, fall) for one module; branch None without corners."""
    paths = {}
    for branch, line in branch_lines(text, module):
        match = re.match(r"(?:if \((.*)\)|ifnone) \((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);", line)
        if match:
            condition, related, output, rise, fall = match.groups()
            paths[branch, condition, related, output] = (float(rise), float(fall))
    return paths


def liberty_delays(cell, output, related, condition):
    groups = [t for t in timing_groups(cell, output, related)
              if (t["sdf_cond"].value if "sdf_cond" in t else None) == condition]
    assert len(groups) == 1
    return values(groups[0], "cell_rise"), values(groups[0], "cell_fall")


def test_grid_point_gives_table_value(capsys, tmp_path):
    library = write_library(capsys, tmp_path, cells=("maj3_x1",))
    code, error = run_verilog(capsys, tmp_path / "out.v", library, slew=SLEWS[2], load=LOADS[3])
    assert code == 0, error
    cell = library_cell(library, "maj3_x1")

    paths = specify_paths((tmp_path / "out.v").read_text(), "maj3_x1")
    assert len(paths) == 9
    for (_, condition, related, output), (rise, fall) in paths.items():
        rise_table, fall_table = liberty_delays(cell, output, related, condition)
        assert rise == pytest.approx(rise_table[2][3], rel=1e-5)
        assert fall == pytest.approx(fall_table[2][3], rel=1e-5)


def test_point_between_gives_bilinear_value(capsys, tmp_path):
    library = write_library(capsys, tmp_path, cells=("maj3_x1",))
    slew, load = 0.04, 0.0115
    code, error = run_verilog(capsys, tmp_path / "out.v", library, slew=slew, load=load)
    assert code == 0, error
    cell = library_cell(library, "maj3_x1")

    # 0.04 ns is halfway from 0.02 to 0.06; 0.0115 pF a tenth of the way from 0.01 to 0.025
    paths = specify_paths((tmp_path / "out.v").read_text(), "maj3_x1")
    for (_, condition, related, output), delays in paths.items():
        for table, delay in zip(liberty_delays(cell, output, related, condition), delays):
            low = 0.9 * table[0][2] + 0.1 * table[0][3]
            high = 0.9 * table[1][2] + 0.1 * table[1][3]
            assert delay == pytest.approx(0.5 * low + 0.5 * high, rel=1e-3)


@pytest.mark.parametrize("slew, load", [(0.0199, 0.01), (1.2001, 0.01), (0.1, 0.00099), (0.1, 0.0601)],
                         ids=["slew_low", "slew_high", "load_low", "load_high"])
def test_stated_point_outside_index_fails(capsys, tmp_path, slew, load):
    library = write_library(capsys, tmp_path, cells=("maj3_x1",))
    expect_failure(*run_verilog(capsys, tmp_path / "out.v", library, slew=slew, load=load), "outside the table")
    assert not (tmp_path / "out.v").exists()


@pytest.mark.parametrize("slew, load", [(0.02, 0.001), (1.2, 0.06)], ids=["lowest", "highest"])
def test_stated_point_on_index_edge_passes(capsys, tmp_path, slew, load):
    library = write_library(capsys, tmp_path, cells=("maj3_x1",))
    code, error = run_verilog(capsys, tmp_path / "out.v", library, slew=slew, load=load)
    assert code == 0, error


# ==============================================================================
# Verilog: corners
# ==============================================================================

def test_module_text(capsys, tmp_path):
    library = write_library(capsys, tmp_path, cells=("fa_mirror_x1",))
    code, error = run_verilog(capsys, tmp_path / "out.v", library)
    assert code == 0, error
    text = (tmp_path / "out.v").read_text()

    assert text.startswith("// Written by wadsum.verilog")
    assert f"//   {library}  (typ_1p20V_25C, default)\n" in text
    assert "input slew 0.04 ns and load 0.0115 pF" in text
    assert "`timescale 1ns/10fs\n" in text
    assert "`celldefine\nmodule fa_mirror_x1 (CO, S, A, B, CI);\n  output CO, S;\n  input A, B, CI;\n" in text
    assert ("  reg CO_value, S_value;\n\n  assign CO = CO_value;\n  assign S = S_value;\n"
            "  always @(A or B or CI) #0 begin\n    CO_value = ((A&B)|(A&CI)|(B&CI));\n"
            "    S_value = (A^B^CI);\n  end\n`ifndef SYNTHESIS\n`ifndef YOSYS\n  initial begin\n    #0;\n"
            "    CO_value = ((A&B)|(A&CI)|(B&CI));\n    S_value = (A^B^CI);\n  end\n`endif\n`endif\n") in text
    assert f"// {DRIVE}.\n" in text
    assert "`ifdef" not in text and text.endswith("endmodule\n`endcelldefine\n")
    assert "    if (B == 1'b0 && CI == 1'b1) (A => CO) = (" in text


def test_header_names_the_delay_order(capsys, tmp_path):
    library = write_library(capsys, tmp_path, cells=("maj3_x1",))
    code, error = run_verilog(capsys, tmp_path / "out.v", library, slew=SLEWS[2], load=LOADS[3])
    assert code == 0, error
    text = (tmp_path / "out.v").read_text()
    named = re.search(r"^// Path delays are (\w+) and (\w+) at ", text, re.M).groups()

    first, second = specify_paths(text, "maj3_x1")[None, None, "A", "X"]
    rise, fall = liberty_delays(library_cell(library, "maj3_x1"), "X", "A", None)
    assert first != pytest.approx(second)
    assert (first, second) == pytest.approx((rise[2][3], fall[2][3]), rel=1e-5)
    assert named == ("cell_rise", "cell_fall")


def test_function_translation():
    assert verilog.verilog_function("(!A&B)|(C*!(A+B))", ["A", "B", "C"], "x") == "(~A&B)|(C&~(A|B))"
    with pytest.raises(verilog.VerilogError, match="implicit AND"):
        verilog.verilog_function("A B", ["A", "B"], "x")


def test_branches_keep_their_own_numbers(capsys, tmp_path):
    libraries = {corner: write_library(capsys, tmp_path / corner, corner)
                 for corner in ("typ_1p20V_25C", "slow_1p08V_125C")}
    out = tmp_path / "out.v"
    code, error = run_verilog(capsys, out, libraries["typ_1p20V_25C"], libraries["slow_1p08V_125C"],
                              slew=SLEWS[1], load=LOADS[1])
    assert code == 0, error
    text = out.read_text()
    assert f"//   {libraries['slow_1p08V_125C']}  (slow_1p08V_125C, `ifdef slow_1p08V_125C)" in text

    for module in ("fa_mirror_x1", "maj3_x1"):
        paths = specify_paths(text, module)
        assert {branch for branch, *_ in paths} == {"slow_1p08V_125C", "default"}
        cells = {"default": library_cell(libraries["typ_1p20V_25C"], module),
                 "slow_1p08V_125C": library_cell(libraries["slow_1p08V_125C"], module)}
        for (branch, condition, related, output), (rise, fall) in paths.items():
            rise_table, fall_table = liberty_delays(cells[branch], output, related, condition)
            assert rise == pytest.approx(rise_table[1][1], rel=0.01)
            assert fall == pytest.approx(fall_table[1][1], rel=0.01)
            ratio = 2.0 if branch == "slow_1p08V_125C" else 1.3
            assert rise / fall == pytest.approx(ratio, rel=0.01)


def test_three_corners_chain(capsys, tmp_path):
    corners = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
    libraries = [write_library(capsys, tmp_path / c, c, cells=("maj3_x1",)) for c in corners]
    code, error = run_verilog(capsys, tmp_path / "out.v", *libraries)
    assert code == 0, error
    lines = (tmp_path / "out.v").read_text().splitlines()
    marks = [line for line in lines if line.startswith("`") and not line.startswith("`timescale")]
    assert marks == ["`celldefine", "`ifndef SYNTHESIS", "`ifndef YOSYS", "`endif", "`endif", "`ifdef slow_1p08V_125C",
                     "`elsif fast_1p32V_m40C", "`else", "`endif", "`endcelldefine"]


# ==============================================================================
# Verilog: simulation in Icarus
# ==============================================================================

BENCH = """\
`timescale 1ns/10fs
module bench;
  reg A, B, CI;
  wire CO, S;
  realtime start;
  fa_mirror_x1 adder (CO, S, A, B, CI);
  always @(CO) $display("CO %b %.6f", CO, $realtime - start);
  initial begin
    start = 0; {A, B, CI} = 3'b110; #5;
    start = $realtime; {A, B, CI} = 3'b000; #5;
    start = $realtime; {A, B, CI} = 3'b111; #5;
    start = $realtime; {A, B, CI} = 3'b001; #5;
    start = $realtime; A = 1'b1; #5;
    $finish;
  end
endmodule
"""


def carry_delays(folder):
    """CO changes of BENCH on the model in folder: 110, 000, 111, 001, 101."""
    (folder / "bench.v").write_text(BENCH)
    build = subprocess.run(["iverilog", "-gspecify", "-g2012", "-o", "bench.vvp", "wadsum.v", "bench.v"],
                           cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    changes = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("CO ")]
    assert [level for level, _ in changes] == ["1", "0", "1", "0", "1"], run.stdout
    return [float(delay) for _, delay in changes]


def edge_paths(text, module):
    """(branch, state, edge, related, output) -> delay of the edge-sensitive paths of one module."""
    paths = {}
    for branch, line in branch_lines(text, module):
        match = re.match(r"if \((.*)\) \((posedge|negedge) (\w+) => \((\w+) ([+-]): \3\)\) = ([^;]+);", line)
        if match:
            condition, edge, related, output, _, delay = match.groups()
            state = tuple(re.findall(r"(\w+) == 1'b([01])", condition))
            paths[branch, tuple((name, int(level)) for name, level in state), edge, related, output] = float(delay)
    return paths


def test_icarus_takes_ifnone_and_if_paths(capsys, tmp_path):
    # with its edge paths taken out, every change takes level-sensitive or ifnone paths
    library = write_library(capsys, tmp_path, cells=("fa_mirror_x1",))
    model = tmp_path / "wadsum.v"
    code, error = run_verilog(capsys, model, library)
    assert code == 0, error
    lines = model.read_text().splitlines(keepends=True)
    model.write_text("".join(line for line in lines if "edge " not in line))
    assert len(lines) - len(model.read_text().splitlines()) == 6
    measured = carry_delays(tmp_path)

    # Icarus takes the shortest of the paths whose inputs changed together.
    paths = specify_paths(model.read_text(), "fa_mirror_x1")
    ifnone = {related: delays for (_, condition, related, output), delays in paths.items()
              if condition is None and output == "CO"}
    assert measured[1] > 0 and measured[1] == pytest.approx(min(ifnone["A"][1], ifnone["B"][1]), rel=0.01)
    assert measured[2] > 0 and measured[2] == pytest.approx(min(d[0] for d in ifnone.values()), rel=0.01)

    # 001 to 101: only A moves, with B low and CI high
    taken = paths[None, "B == 1'b0 && CI == 1'b1", "A", "CO"][0]
    assert taken < 0.99 * ifnone["A"][0]
    assert measured[4] == pytest.approx(taken, rel=0.01)


def test_icarus_takes_edge_paths(capsys, tmp_path):
    library = write_library(capsys, tmp_path, cells=("fa_mirror_x1",))
    model = tmp_path / "wadsum.v"
    code, error = run_verilog(capsys, model, library)
    assert code == 0, error
    measured = carry_delays(tmp_path)
    edges = edge_paths(model.read_text(), "fa_mirror_x1")

    # 110 to 000: A and B fall into a state where neither alone moves CO
    falling = [edges[None, (("B", 0), ("CI", 0)), "negedge", "A", "CO"],
               edges[None, (("A", 0), ("CI", 0)), "negedge", "B", "CO"]]
    assert measured[1] == pytest.approx(min(falling), rel=0.001)

    # 000 to 111: all three rise
    rising = [edges[None, (("B", 1), ("CI", 1)), "posedge", "A", "CO"],
              edges[None, (("A", 1), ("CI", 1)), "posedge", "B", "CO"],
              edges[None, (("A", 1), ("B", 1)), "posedge", "CI", "CO"]]
    assert measured[2] == pytest.approx(min(rising), rel=0.001)

    # the single-input change 001 to 101 still takes its level-sensitive path
    paths = specify_paths(model.read_text(), "fa_mirror_x1")
    assert measured[4] == pytest.approx(paths[None, "B == 1'b0 && CI == 1'b1", "A", "CO"][0], rel=0.001)
    assert max(falling + rising) < 0.9 * measured[4]


@pytest.mark.parametrize("defines", [[], ["-Dslow_1p08V_125C"]])
def test_built_model_gives_carry_a_delay(tmp_path, defines):
    # R5 on the model that make writes, at both compiled corners
    built = REPO / "build/verilog/wadsum.v"
    assert built.is_file(), f"{built} is written by make before the tests"
    (tmp_path / "bench.v").write_text(BENCH)
    build = subprocess.run(["iverilog", "-gspecify", "-g2012", *defines, "-o", "bench.vvp", str(built), "bench.v"],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    changes = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("CO ")]
    assert [level for level, _ in changes] == ["1", "0", "1", "0", "1"], run.stdout
    assert all(float(delay) > 0.1 for _, delay in changes[1:]), run.stdout


# ==============================================================================
# Verilog: bad input
# ==============================================================================

def drop_table(text, name):
    start = text.index(f"        {name} (")
    end = text.index("        }\n", start) + len("        }\n")
    return text[:start] + text[end:]


def test_missing_liberty_fails(capsys, tmp_path):
    library = write_library(capsys, tmp_path, cells=("maj3_x1",))
    expect_failure(*run_verilog(capsys, tmp_path / "out.v", library, tmp_path / "absent.lib"),
                   "absent.lib: no such Liberty file")


def cut_in_half(text):
    return text[:len(text) // 2]


def cut_before_end(text):
    return text[:-40]


def letter_in_table(text):
    return text.replace('"0.0936, ', '"0.09x36, ', 1)


def short_row(text):
    return text.replace('"0.0936, ', '"', 1)


GARBLES = [
    (cut_in_half,     "not a readable Liberty library"),
    (cut_before_end,  "not a readable Liberty library"),
    (letter_in_table, "cell_rise: values is not a table of numbers"),
    (short_row,       "cell_rise: values is not a table of numbers"),
]


@pytest.mark.parametrize("garble, message", GARBLES, ids=[g[0].__name__ for g in GARBLES])
def test_garbled_liberty_fails(capsys, tmp_path, garble, message):
    library = write_library(capsys, tmp_path, cells=("maj3_x1",))
    text = library.read_text()
    assert '"0.0936, ' in text
    library.write_text(garble(text))
    expect_failure(*run_verilog(capsys, tmp_path / "out.v", library), message)


def test_binary_noise_fails(capsys, tmp_path):
    library = tmp_path / "noise.lib"
    library.write_bytes(bytes(range(256)) * 8)
    expect_failure(*run_verilog(capsys, tmp_path / "out.v", library), "noise.lib")


@pytest.mark.parametrize("name", ["cell_rise", "cell_fall"])
def test_timing_without_delay_table_fails(capsys, tmp_path, name):
    library = write_library(capsys, tmp_path, cells=("maj3_x1",))
    library.write_text(drop_table(library.read_text(), name))
    expect_failure(*run_verilog(capsys, tmp_path / "out.v", library), f"0 {name} tables, expected one")


@pytest.mark.parametrize("order", ["full_first", "full_second"])
def test_cell_missing_from_a_corner_fails(capsys, tmp_path, order):
    full = write_library(capsys, tmp_path / "full", "typ_1p20V_25C")
    part = write_library(capsys, tmp_path / "part", "slow_1p08V_125C", cells=("maj3_x1",))
    libraries = (full, part) if order == "full_first" else (part, full)
    expect_failure(*run_verilog(capsys, tmp_path / "out.v", *libraries), "cell fa_mirror_x1 is in")


def test_repeated_corner_fails(capsys, tmp_path):
    library = write_library(capsys, tmp_path, cells=("maj3_x1",))
    expect_failure(*run_verilog(capsys, tmp_path / "out.v", library, library), "corner typ_1p20V_25C is also")


def test_verilog_command_line(tmp_path, capsys):
    library = write_library(capsys, tmp_path, cells=("maj3_x1",))
    command = [sys.executable, "-m", "wadsum.verilog", "--slew", "0.04", "--load", "0.0115",
               "--out", str(tmp_path / "out.v"), str(library), str(tmp_path / "absent.lib")]
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("verilog: error: ") and "no such Liberty file" in result.stderr


# ==============================================================================
# Verilog: multi-input paths
# ==============================================================================

def run_icarus(folder, model, bench, defines=()):
    (folder / "bench.v").write_text(bench)
    build = subprocess.run(["iverilog", "-gspecify", "-g2012", *defines, "-o", "bench.vvp", str(model), "bench.v"],
                           cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


MAJORITY_BENCH = """\
`timescale 1ns/10fs
module bench;
  reg A, B, C;
  wire X;
  realtime start;
  maj3_x1 majority (X, A, B, C);
  always @(X) $display("X %b %.6f", X, $realtime - start);
  initial begin
    start = 0; {{A, B, C}} = 3'b{first}; #5;
{steps}
    $finish;
  end
endmodule
"""


def majority_changes(capsys, folder, first, steps):
    """Model text and X's (level, delay ns) changes in Icarus, each step timed from its start."""
    library = write_library(capsys, folder, cells=("maj3_x1",))
    model = folder / "wadsum.v"
    code, error = run_verilog(capsys, model, library)
    assert code == 0, error
    bench = MAJORITY_BENCH.format(first=first, steps="\n".join(f"    start = $realtime; {step} #5;" for step in steps))
    changes = [line.split()[1:] for line in run_icarus(folder, model, bench).splitlines() if line.startswith("X ")]
    return model.read_text(), [(level, float(delay)) for level, delay in changes]


def test_input_moving_against_the_output_takes_a_single_input_path(capsys, tmp_path):
    # 001 to 110: C falls while X rises, so the posedge C path must not fire
    text, changes = majority_changes(capsys, tmp_path, "001", ["A = 1'b1; B = 1'b1; C = 1'b0;",
                                                               "{A, B, C} = 3'b000;", "{A, B, C} = 3'b111;"])
    assert [level for level, _ in changes] == ["0", "1", "0", "1"]
    measured = [delay for _, delay in changes]

    paths = specify_paths(text, "maj3_x1")
    single = min(paths[None, "B == 1'b1 && C == 1'b0", "A", "X"][0], paths[None, "A == 1'b1 && C == 1'b0", "B", "X"][0])
    fast = edge_paths(text, "maj3_x1")[None, (("A", 1), ("B", 1)), "posedge", "C", "X"]
    assert fast < 0.9 * single
    assert measured[1] == pytest.approx(single, rel=0.001)

    # 000 to 111 takes the fastest of the three posedge paths
    rising = [delay for (_, _, edge, _, _), delay in edge_paths(text, "maj3_x1").items() if edge == "posedge"]
    assert len(rising) == 3 and measured[3] == pytest.approx(min(rising), rel=0.001)


def test_inputs_in_two_scheduling_regions_take_a_single_input_path(capsys, tmp_path):
    # A blocking and a non-blocking change at one instant: the output is
    # evaluated between them, so B's single-input path decides 011 to 000.
    text, changes = majority_changes(capsys, tmp_path, "011", ["B = 1'b0; C <= 1'b0;"])
    assert [level for level, _ in changes] == ["1", "0"]
    single = specify_paths(text, "maj3_x1")[None, "A == 1'b0 && C == 1'b1", "B", "X"][1]
    fast = edge_paths(text, "maj3_x1")[None, (("A", 0), ("B", 0)), "negedge", "C", "X"]
    assert fast < 0.9 * single
    assert changes[1][1] == pytest.approx(single, rel=0.001)


def multi_entries(cell, output, edge):
    """{(before, after): delay} of one output edge's wadsum_multi_input attribute."""
    text = cell.get_groups("pin", output)[0][f"wadsum_multi_input_{edge}"]
    text = text.value if hasattr(text, "value") else str(text)
    entries = {}
    for entry in filter(None, (part.strip() for part in text.split(","))):
        vectors, delay = entry.split()
        before, after = vectors.split(">")
        entries[before, after] = float(delay)
    return entries


def enabling(model_inputs, state, related, rising, entries):
    """Delays of the entries that move related in the path's edge into the path's state."""
    found = []
    for (before, after), delay in entries.items():
        levels = dict(zip(model_inputs, map(int, after)))
        moved = before[model_inputs.index(related)] != after[model_inputs.index(related)]
        if moved and levels[related] == int(rising) and all(levels[name] == level for name, level in state):
            found.append(delay)
    return found


def test_edge_paths_keep_their_own_numbers(capsys, tmp_path):
    # rise is 2.0 times fall in the slow corner and 1.3 times in the typical one
    libraries = {corner: write_library(capsys, tmp_path / corner, corner)
                 for corner in ("typ_1p20V_25C", "slow_1p08V_125C")}
    out = tmp_path / "out.v"
    code, error = run_verilog(capsys, out, libraries["typ_1p20V_25C"], libraries["slow_1p08V_125C"])
    assert code == 0, error
    text = out.read_text()

    for module in ("fa_mirror_x1", "maj3_x1"):
        cells = {"default": library_cell(libraries["typ_1p20V_25C"], module),
                 "slow_1p08V_125C": library_cell(libraries["slow_1p08V_125C"], module)}
        inputs = list(catalogue.cell(module).inputs)
        paths = edge_paths(text, module)
        assert {branch for branch, *_ in paths} == {"default", "slow_1p08V_125C"}
        assert len(paths) == 12
        for (branch, state, edge, related, output), delay in paths.items():
            rising = edge == "posedge"
            own = enabling(inputs, state, related, rising, multi_entries(cells[branch], output, "rise" if rising else "fall"))
            other = enabling(inputs, state, related, rising, multi_entries(cells[branch], output, "fall" if rising else "rise"))
            assert own and not other
            assert min(abs(delay / entry - 1) for entry in own) < 0.01, (branch, state, edge, related, output)


def drop_attribute(name, pin="X"):
    def garble(text):
        start = text.index(f"pin ({pin})")
        line = re.search(rf"^\s*{name} : [^\n]*\n", text[start:], re.M)
        return text[:start + line.start()] + text[start + line.end():]
    garble.__name__ = f"without_{name}"
    return garble


def replace_in_attribute(name, old, new):
    def garble(text):
        line = re.search(rf"^\s*{name} : [^\n]*$", text, re.M)
        assert old in line.group(0)
        return text[:line.start()] + line.group(0).replace(old, new, 1) + text[line.end():]
    garble.__name__ = f"{name}_{new}".replace(" ", "_").replace(">", "_to_").replace('"', "")
    return garble


MULTI_GARBLES = [
    (drop_attribute("wadsum_multi_input_fall"), "wadsum_multi_input_fall is missing"),
    (drop_attribute("wadsum_multi_input_rise"), "wadsum_multi_input_rise is missing"),
    (replace_in_attribute("wadsum_multi_input_drive", DRIVE, ""), "no wadsum_multi_input_drive"),
    (replace_in_attribute("wadsum_multi_input_pins", '"A B C"', '"A B D"'), "are not the inputs A B C"),
    (replace_in_attribute("wadsum_multi_input_fall", "011>000 0.", "011>000 x."), "has no number for its delay"),
    (replace_in_attribute("wadsum_multi_input_fall", "011>000", "011-000"), "is not BEFORE>AFTER DELAY"),
    (replace_in_attribute("wadsum_multi_input_fall", "011>000", "011>00"), "does not give a level to each of"),
    (replace_in_attribute("wadsum_multi_input_fall", "011>000", "011>001"), "moves fewer than two inputs"),
    (replace_in_attribute("wadsum_multi_input_fall", "011>000", "000>011"), "X does not fall on 000 to 011"),
    (replace_in_attribute("wadsum_multi_input_fall", "011>000", "101>000"), "is given twice"),
]


@pytest.mark.parametrize("garble, message", MULTI_GARBLES, ids=[g[0].__name__ for g in MULTI_GARBLES])
def test_garbled_multi_input_delays_fail(capsys, tmp_path, garble, message):
    library = write_library(capsys, tmp_path, cells=("maj3_x1",))
    library.write_text(garble(library.read_text()))
    expect_failure(*run_verilog(capsys, tmp_path / "out.v", library), message)
    assert not (tmp_path / "out.v").exists()


def test_unlisted_multi_input_change_fails(capsys, tmp_path):
    library = write_library(capsys, tmp_path, cells=("maj3_x1",), multi=False)
    expect_failure(*run_verilog(capsys, tmp_path / "out.v", library),
                   "pin X has no multi-input delay for 000 to 011 (A B C)")


def test_sdf_cond_apart_from_when_fails(capsys, tmp_path):
    library = write_library(capsys, tmp_path, cells=("maj3_x1",))
    text = library.read_text()
    assert text.count('sdf_cond : "B == 1\'b0 && C == 1\'b1";') == 1
    library.write_text(text.replace('sdf_cond : "B == 1\'b0 && C == 1\'b1";', 'sdf_cond : "B == 1\'b1 && C == 1\'b1";'))
    expect_failure(*run_verilog(capsys, tmp_path / "out.v", library), "does not state the same levels")


def test_drives_apart_between_corners_fail(capsys, tmp_path):
    typical = write_library(capsys, tmp_path / "typ", "typ_1p20V_25C", cells=("maj3_x1",))
    slow = write_library(capsys, tmp_path / "slow", "slow_1p08V_125C", cells=("maj3_x1",))
    slow.write_text(slow.read_text().replace("4 sg13g2_inv_1", "2 sg13g2_inv_1"))
    expect_failure(*run_verilog(capsys, tmp_path / "out.v", typical, slow), "multi-input delays name 2 drives")


# ==============================================================================
# Verilog: fitting the multi-input paths
# ==============================================================================

def majority_model(entries, single=0.15):
    """A maj3_x1 model with equal single-input paths and the given MultiSwitch entries."""
    inputs = ["A", "B", "C"]
    model = verilog.Model("maj3_x1", ["X"], inputs, {"X": "((A&B)|(A&C)|(B&C))"}, [])
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        model.paths.append(verilog.TimingPath("X", pin, None, single, single, None))
        for levels in ((0, 1), (1, 0)):
            model.paths.append(verilog.TimingPath("X", pin, "cond", single, single, dict(zip(others, levels))))
    model.multi = [verilog.MultiSwitch("X", rising, before, after, delay) for rising, before, after, delay in entries]
    return model


@pytest.mark.parametrize("reverse", [False, True])
def test_fit_takes_the_cheaper_of_unequal_delays(reverse):
    # 011 to 000 alone uses C's path with B's, 101 to 000 C's with A's: C's
    # path is fitted to the smaller error over both of its transitions
    entries = [(False, (0, 1, 1), (0, 0, 0), 0.08), (False, (1, 0, 1), (0, 0, 0), 0.10)]
    model = majority_model(entries[::-1] if reverse else entries)
    edges = verilog.fit_edges(model, "test")
    fitted = {(edge.related, edge.rising): edge.delay for edge in edges}
    assert set(fitted) == {("A", False), ("B", False), ("C", False)}
    assert fitted["B", False] == pytest.approx(0.08)
    assert fitted["A", False] == pytest.approx(0.10)
    assert fitted["C", False] in (pytest.approx(0.08), pytest.approx(0.10))
    for rising, before, after, delay in entries:
        assert verilog.simulated_delay(model, "X", before, after, edges) == pytest.approx(delay)


@pytest.mark.parametrize("reverse", [False, True])
def test_fit_weighs_relative_errors(reverse):
    # Three measurements of one change: 0.05 misses the others by 50 and 55 %
    # of their own delays, the median 0.10 misses 0.05 by 100 %.
    delays = [0.05, 0.10, 0.11]
    model = majority_model([(True, (0, 0, 0), (1, 1, 1), delay) for delay in (delays[::-1] if reverse else delays)])
    edges = verilog.fit_edges(model, "test")
    assert verilog.simulated_delay(model, "X", (0, 0, 0), (1, 1, 1), edges) == pytest.approx(0.05)


def test_fit_never_goes_above_a_single_input_path():
    # a multi-input change slower than the single-input paths keeps them
    model = majority_model([(True, (0, 0, 0), (1, 1, 1), 0.30)])
    edges = verilog.fit_edges(model, "test")
    assert verilog.simulated_delay(model, "X", (0, 0, 0), (1, 1, 1), edges) == pytest.approx(0.30)
    model = majority_model([(True, (1, 0, 0), (1, 1, 1), 0.30)], single=0.12)
    model.paths = [path for path in model.paths if path.state is not None or path.related != "B"]
    edges = verilog.fit_edges(model, "test")
    assert verilog.simulated_delay(model, "X", (1, 0, 0), (1, 1, 1), edges) == pytest.approx(0.30)


def test_fit_that_does_not_settle_fails(monkeypatch):
    monkeypatch.setattr(verilog, "FIT_PASSES", 1)
    entries = [(False, (0, 1, 1), (0, 0, 0), 0.08), (False, (1, 0, 1), (0, 0, 0), 0.10),
               (False, (1, 1, 0), (0, 0, 0), 0.11), (False, (1, 1, 1), (0, 0, 0), 0.09)]
    with pytest.raises(verilog.VerilogError, match="did not settle in 1 passes"):
        verilog.fit_edges(majority_model(entries), "test")


# ==============================================================================
# Verilog: the built model
# ==============================================================================

BUILT_MODEL = REPO / "build/verilog/wadsum.v"
BUILT_CORNERS = {"default": "typ_1p20V_25C", "slow_1p08V_125C": "slow_1p08V_125C"}


def built_point():
    text = BUILT_MODEL.read_text()
    match = re.search(r"^// Path delays are cell_rise and cell_fall at input slew (\S+) ns and load (\S+) pF\.$",
                      text, re.M)
    assert match, f"{BUILT_MODEL} names no slew and load"
    return float(match.group(1)), float(match.group(2))


def test_built_edge_paths_come_from_the_library():
    # Stands in for signoff's liberty check on the edge paths, which it reads
    # as single-input arcs (signoff/pending).
    assert BUILT_MODEL.is_file(), f"{BUILT_MODEL} is written by make before the tests"
    text = BUILT_MODEL.read_text()
    for branch, corner in BUILT_CORNERS.items():
        library = parse_liberty((REPO / f"build/lib/wadsum_{corner}.lib").read_text())
        for module in catalogue.CELLS:
            cell = library.get_groups("cell", module)[0]
            inputs = list(catalogue.cell(module).inputs)
            for (where, state, edge, related, output), delay in edge_paths(text, module).items():
                if where != branch:
                    continue
                rising = edge == "posedge"
                own = enabling(inputs, state, related, rising,
                               multi_entries(cell, output, "rise" if rising else "fall"))
                assert own and min(abs(delay / entry - 1) for entry in own) < 1e-5, (module, branch, related, output)

            # every level-sensitive path within its tables, as signoff's check holds
            for (where, condition, related, output), (rise, fall) in specify_paths(text, module).items():
                if where != branch:
                    continue
                groups = [t for t in timing_groups(cell, output, related)
                          if (t["sdf_cond"].value if "sdf_cond" in t else None) == condition]
                assert len(groups) == 1
                for name, delay in (("cell_rise", rise), ("cell_fall", fall)):
                    table = values(groups[0], name)
                    assert table.min() <= delay <= table.max(), (module, branch, condition, related, output, name)


def replay_bench(cell, order):
    """Every ordered pair of input states, moving inputs changed in one time step in the given order."""
    states = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    lines = ["`timescale 1ns/10fs", "module bench;", f"  reg {', '.join(cell.inputs)};",
             f"  wire {', '.join(cell.outputs)};", "  realtime start;",
             f"  {cell.name} dut ({', '.join(f'.{port}({port})' for port in (*cell.outputs, *cell.inputs))});"]
    lines += [f'  always @({output}) $display("{output} %b %.6f", {output}, $realtime - start);'
              for output in cell.outputs]
    lines += ["  initial begin"]
    for number, (before, after) in enumerate((b, a) for b in states for a in states if a != b):
        lines.append("    " + " ".join(f"{pin} = 1'b{level};" for pin, level in zip(cell.inputs, before)) + " #5;")
        lines.append(f'    $display("T {number} %.6f", $realtime); start = $realtime;')
        moved = [pin for pin, old, new in zip(cell.inputs, before, after) if old != new]
        lines.append("    " + " ".join(f"{pin} = 1'b{after[cell.inputs.index(pin)]};"
                                       for pin in sorted(moved, key=order.index)) + " #5;")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines), [(b, a) for b in states for a in states if a != b]


def icarus_against_fit(tmp_path, path, model, cell, defines=()):
    """Icarus on every transition, inputs assigned in both orders, against verilog.simulated_delay."""
    checked = 0
    for order in (list(cell.inputs), list(cell.inputs)[::-1]):
        bench, pairs = replay_bench(cell, order)
        folder = tmp_path / "".join(order)
        folder.mkdir()
        found, current = {}, None
        for line in run_icarus(folder, path, bench, defines).splitlines():
            words = line.split()
            if words[0] == "T":
                current = int(words[1])
            elif words[0] in cell.outputs and current is not None and 0 < float(words[2]) < 5:
                found.setdefault((current, words[0]), float(words[2]))
        for number, (before, after) in enumerate(pairs):
            for output in cell.outputs:
                levels = [cell.evaluate(output, dict(zip(cell.inputs, state))) for state in (before, after)]
                if levels[0] == levels[1]:
                    assert (number, output) not in found
                    continue
                expected = verilog.simulated_delay(model, output, before, after, model.edges)
                assert found[number, output] == pytest.approx(expected, abs=2e-5), (order, before, after, output)
                checked += 1
    switching = sum(cell.evaluate(output, dict(zip(cell.inputs, before))) != cell.evaluate(output, dict(zip(cell.inputs, after)))
                    for before, after in pairs for output in cell.outputs)
    assert checked == 2 * switching


@pytest.mark.parametrize("module", list(catalogue.CELLS))
@pytest.mark.parametrize("branch", list(BUILT_CORNERS))
def test_built_model_in_icarus_matches_the_fit(tmp_path, module, branch):
    # second simulation of verilog.simulated_delay, which the fit relies on
    assert BUILT_MODEL.is_file(), f"{BUILT_MODEL} is written by make before the tests"
    corner, models = verilog.read_corner(REPO / f"build/lib/wadsum_{BUILT_CORNERS[branch]}.lib", *built_point())
    defines = [] if branch == "default" else [f"-D{branch}"]
    icarus_against_fit(tmp_path, BUILT_MODEL, models[module], catalogue.cell(module), defines)


# Each input state is held by four instances: inputs set where they are
# declared and never changed, set at time zero in the port order, set at time
# zero in the reverse order, and set after a #0 step.
TIME_ZERO_WAYS = ("held", "forward", "reverse", "after_step")


def time_zero_bench(cell):
    lines = ["`timescale 1ns/1ps", "module bench;"]
    checks = []
    for number, levels in enumerate(cell.vectors()):
        for way in TIME_ZERO_WAYS:
            name = f"{way}_{number}"
            values = {pin: f"{name}_{pin}" for pin in cell.inputs}
            outputs = {pin: f"{name}_{pin}" for pin in cell.outputs}
            if way == "held":
                lines += [f"  reg {values[pin]} = 1'b{levels[pin]};" for pin in cell.inputs]
            else:
                lines += [f"  reg {values[pin]};" for pin in cell.inputs]
                order = list(cell.inputs) if way != "reverse" else list(reversed(cell.inputs))
                step = "#0 " if way == "after_step" else ""
                lines.append("  initial begin " + step
                             + " ".join(f"{values[pin]} = 1'b{levels[pin]};" for pin in order) + " end")
            lines += [f"  wire {outputs[pin]};" for pin in cell.outputs]
            ports = [f".{pin}({values[pin]})" for pin in cell.inputs] + [f".{pin}({outputs[pin]})" for pin in cell.outputs]
            lines.append(f"  {cell.name} {name} ({', '.join(ports)});")
            checks += [(f"{name} {pin}", outputs[pin], cell.evaluate(pin, levels)) for pin in cell.outputs]
    lines.append("  initial begin")
    lines.append("    #5;")
    lines += [f'    $display("{label} %b", {wire});' for label, wire, _ in checks]
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines), {label: str(level) for label, _, level in checks}


@pytest.mark.parametrize("module", list(catalogue.CELLS))
@pytest.mark.parametrize("branch", list(BUILT_CORNERS))
@pytest.mark.parametrize("timed", [False, True], ids=["zero_delay", "specify"])
def test_built_model_holds_its_function_from_time_zero(tmp_path, module, branch, timed):
    assert BUILT_MODEL.is_file(), f"{BUILT_MODEL} is written by make before the tests"
    text, expected = time_zero_bench(catalogue.cell(module))
    (tmp_path / "bench.v").write_text(text)
    options = (["-gspecify"] if timed else []) + ([] if branch == "default" else [f"-D{branch}"])
    build = subprocess.run(["iverilog", *options, "-g2012", "-o", "bench.vvp", str(BUILT_MODEL), "bench.v"],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(line.rsplit(" ", 1) for line in run.stdout.splitlines() if line.startswith(TIME_ZERO_WAYS))
    assert found == expected


def test_time_zero_bench_sees_a_model_that_waits_for_a_change(tmp_path):
    # the model as issue 11 left it computes an output only after an input changes
    assert BUILT_MODEL.is_file(), f"{BUILT_MODEL} is written by make before the tests"
    cell = catalogue.cell("maj3_x1")
    old = re.sub(r"`ifndef SYNTHESIS\n`ifndef YOSYS\n  initial begin\n    #0;\n(?:    \w+_value = .*\n)+  end\n"
                 r"`endif\n`endif\n", "", BUILT_MODEL.read_text())
    assert old != BUILT_MODEL.read_text()
    (tmp_path / "old.v").write_text(old)
    text, expected = time_zero_bench(cell)
    (tmp_path / "bench.v").write_text(text)
    build = subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "old.v", "bench.v"],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(line.rsplit(" ", 1) for line in run.stdout.splitlines() if line.startswith(TIME_ZERO_WAYS))
    assert len(found) == len(expected)
    stuck = {label for label, level in found.items() if level == "x"}
    assert stuck == {label for label in expected if label.startswith("held_")}


@pytest.mark.parametrize("options", [[], ["-nosynthesis"]], ids=["default", "nosynthesis"])
def test_yosys_reads_the_built_model(tmp_path, options):
    # the time-zero block holds a computed initial value, which Yosys rejects
    assert BUILT_MODEL.is_file(), f"{BUILT_MODEL} is written by make before the tests"
    result = subprocess.run(["yosys", "-q", "-p", f"read_verilog {' '.join(options)} {BUILT_MODEL}; proc; check -assert"],
                            capture_output=True, text=True, cwd=tmp_path, env={**os.environ, "TMPDIR": "/tmp"})
    assert result.returncode == 0, result.stdout + result.stderr


OTHER_SENSES = {
    "maji3_x1": catalogue.Cell("maji3_x1", ("A", "B", "C"), {"X": "!((A&B)|(A&C)|(B&C))"}, "maji3"),
    "xor3_x1":  catalogue.Cell("xor3_x1", ("A", "B", "C"), {"X": "(A^B^C)"}, "xor3"),
}


@pytest.mark.parametrize("name", list(OTHER_SENSES))
def test_negative_and_binate_cells_match_the_fit(capsys, tmp_path, name):
    # maji3_x1 falls as an input rises, so its edge paths run against their edge;
    # every single input switches xor3_x1, so it has none
    cell = OTHER_SENSES[name]
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF.read_text().replace("END LIBRARY", f"MACRO {name}\n  SIZE 3.84 BY 3.78 ;\nEND {name}\n\nEND LIBRARY"))
    library = tmp_path / "cells.lib"
    code, error = run_liberty(capsys, library, save(tmp_path, characterisation(name, cell=cell)), lef=lef)
    assert code == 0, error
    out = tmp_path / "out.v"
    code, error = run_verilog(capsys, out, library)
    assert code == 0, error

    edges = edge_paths(out.read_text(), name)
    if name == "maji3_x1":
        assert len(edges) == 6
        assert "if (B == 1'b1 && C == 1'b1) (posedge A => (X -: A))" in out.read_text()
        assert "if (A == 1'b0 && B == 1'b0) (negedge C => (X -: C))" in out.read_text()
    else:
        assert not edges
    _, models = verilog.read_corner(library, 0.04, 0.0115)
    icarus_against_fit(tmp_path, out, models[name], cell)
