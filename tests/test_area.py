# ------------------------------------------------------------------------------
# test_area.py  area report against the kit mapping
# ------------------------------------------------------------------------------

import json
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from wadsum import area, catalogue

REPO  = Path(__file__).resolve().parent.parent
CASES = REPO / "tests/cases"

PDK_ROOT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT         = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_LIBERTY = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF     = KIT / "lef/sg13g2_stdcell.lef"

MAJORITY_CELLS = Counter({"sg13g2_nand2_1": 2, "sg13g2_o21ai_1": 1})
MAJORITY_SITES = 13


def run_area(capsys, out, lef=CASES / "adders.lef", liberty=KIT_LIBERTY, kit_lef=KIT_LEF, yosys="yosys"):
    code = area.main(["--lef", str(lef), "--liberty", str(liberty), "--kit-lef", str(kit_lef),
                      "--yosys", str(yosys), "--out", str(out)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def widths(text):
    """Rows of the report's width table, by cell."""
    section = text.split("## 2 Widths", 1)[1].split("\n## ", 1)[0]
    lines = [line for line in section.splitlines() if line.startswith("|")]
    head = [part.strip() for part in lines[0].split("|")[1:-1]]
    rows = [dict(zip(head, (part.strip() for part in line.split("|")[1:-1]))) for line in lines[2:]]
    return {row["Cell"]: row for row in rows}


def expect_failure(code, out, err, message):
    assert code == 1
    assert err.startswith("area: error: ")
    assert message in err


# ==============================================================================
# Cells under, equal to and over the kit mapping
# ==============================================================================

@pytest.fixture
def majority_cells(monkeypatch):
    """under_x1, equal_x1 and over_x1 as majority cells, each mapped to the plan's 13 sites."""
    function = catalogue.cell("maj3_x1").outputs["X"]
    for name in ("under_x1", "equal_x1", "over_x1"):
        monkeypatch.setitem(catalogue.CELLS, name, catalogue.Cell(name, ("A", "B", "C"), {"X": function}))
    monkeypatch.setattr(area, "map_to_kit",
                        lambda *args, **kwargs: area.Mapping(Counter(MAJORITY_CELLS), MAJORITY_SITES))


@pytest.mark.parametrize("lef", ["area_sizes.lef", "area_sizes_reversed.lef"])
def test_not_smaller_list(capsys, tmp_path, majority_cells, lef):
    out = tmp_path / "area.md"
    code, stdout, err = run_area(capsys, out, lef=CASES / lef)
    assert code == 0, err
    assert "area: not smaller than the kit mapping: equal_x1, over_x1\n" in stdout

    text = out.read_text()
    assert "Cells not smaller than their kit mapping: equal_x1, over_x1." in text
    rows = widths(text)
    assert list(rows) == ["equal_x1", "over_x1", "under_x1"]
    assert [rows[name]["Sites"] for name in rows] == ["13", "14", "12"]
    assert [rows[name]["Kit sites"] for name in rows] == ["13", "13", "13"]
    assert [rows[name]["Ratio"] for name in rows] == ["1.00", "1.08", "0.92"]


@pytest.mark.parametrize("order", [1, -1])
def test_compare_in_both_orders(order):
    sizes = dict(list({"under_x1": 12, "equal_x1": 13, "over_x1": 14}.items())[::order])
    mappings = {name: area.Mapping(Counter(MAJORITY_CELLS), MAJORITY_SITES) for name in sizes}
    assert area.not_smaller(area.compare(sizes, mappings)) == ["equal_x1", "over_x1"]


def test_all_smaller_lists_none(capsys, tmp_path, majority_cells):
    lef = tmp_path / "under.lef"
    text = (CASES / "area_sizes.lef").read_text()
    lef.write_text(text.replace("6.240 BY", "5.280 BY").replace("6.720 BY", "0.480 BY"))
    code, stdout, err = run_area(capsys, tmp_path / "area.md", lef=lef)
    assert code == 0, err
    assert "area: not smaller than the kit mapping: none\n" in stdout


# ==============================================================================
# Missing and wrong inputs
# ==============================================================================

MISSING = [
    ("lef",     "absent.lef", "no such LEF file"),
    ("liberty", PDK_ROOT / "nokit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
     "no such kit Liberty file"),
    ("kit_lef", PDK_ROOT / "nokit/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", "no such kit LEF file"),
]


@pytest.mark.parametrize("argument, path, message", MISSING, ids=[m[0] for m in MISSING])
def test_missing_input_fails(capsys, tmp_path, argument, path, message):
    out = tmp_path / "area.md"
    path = tmp_path / path if argument == "lef" else path
    expect_failure(*run_area(capsys, out, **{argument: path}), message)
    assert not out.exists()


def test_cell_outside_catalogue_fails(capsys, tmp_path):
    out = tmp_path / "area.md"
    expect_failure(*run_area(capsys, out, lef=CASES / "area_sizes.lef"), "under_x1 is not a cell of the library")
    assert not out.exists()


def test_width_off_site_fails(capsys, tmp_path):
    lef = tmp_path / "off_site.lef"
    lef.write_text((CASES / "adders.lef").read_text().replace("SIZE 4.320 BY", "SIZE 4.500 BY"))
    expect_failure(*run_area(capsys, tmp_path / "area.md", lef=lef), "maj3_x1 is 4.5 x 3.78 um")


def test_lef_without_macros_fails(capsys, tmp_path):
    lef = tmp_path / "empty.lef"
    lef.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    expect_failure(*run_area(capsys, tmp_path / "area.md", lef=lef), "no MACRO with a SIZE")


def test_command_line_failure_exits_non_zero(tmp_path):
    command = [sys.executable, "-m", "wadsum.area", "--lef", str(tmp_path / "absent.lef"),
               "--liberty", str(KIT_LIBERTY), "--kit-lef", str(KIT_LEF), "--out", str(tmp_path / "area.md")]
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("area: error: ") and "no such LEF file" in result.stderr


# ==============================================================================
# Yosys output
# ==============================================================================

def netlist(cells, ports=("A", "B", "C", "X")):
    return json.dumps({"modules": {"maj3_x1": {
        "ports": {name: {} for name in ports},
        "cells": {f"g{index}": {"type": kind} for index, kind in enumerate(cells)}}}})


GARBLED = [
    ("cut_off",      netlist(["sg13g2_nand2_1"])[:40],                      "not readable JSON"),
    ("no_module",    json.dumps({"modules": {"other": {}}}),                 "holds no module maj3_x1"),
    ("wrong_ports",  netlist(["sg13g2_nand2_1"], ports=("A", "B", "X")),     "mapped module has ports A, B, X"),
    ("unmapped",     netlist(["sg13g2_nand2_1", "$_OR_"]),                  "left as $_OR_"),
    ("no_cells",     netlist([]),                                           "Yosys chose no kit cells"),
    ("untyped",      netlist([""]),                                         "has no cell type"),
]


@pytest.mark.parametrize("text, message", [g[1:] for g in GARBLED], ids=[g[0] for g in GARBLED])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(area.AreaError, match=message.replace("$", r"\$")):
        area.kit_cells(text, catalogue.cell("maj3_x1"), "kit mapping of maj3_x1")


def test_garbled_yosys_fails(capsys, tmp_path):
    out = tmp_path / "area.md"
    expect_failure(*run_area(capsys, out, yosys=CASES / "garbled_yosys"), "Yosys netlist is not readable JSON")
    assert not out.exists()


def test_yosys_failure_fails(capsys, tmp_path):
    out = tmp_path / "area.md"
    expect_failure(*run_area(capsys, out, liberty=CASES / "broken_kit.lib"), "Yosys failed: ERROR")
    assert not out.exists()


def test_kit_cell_missing_from_kit_lef_fails():
    kit_lef = CASES / "kit_nand2_only.lef"
    sizes = area.macro_sizes(kit_lef, "kit LEF file")
    with pytest.raises(area.AreaError, match="sg13g2_o21ai_1 is not a macro of"):
        area.map_to_kit(catalogue.cell("maj3_x1"), KIT_LIBERTY, sizes, kit_lef)


# ==============================================================================
# Real kit mapping
# ==============================================================================

def test_majority_maps_to_thirteen_sites():
    mapping = area.map_to_kit(catalogue.cell("maj3_x1"), KIT_LIBERTY, area.macro_sizes(KIT_LEF, "kit LEF file"),
                              KIT_LEF)
    assert mapping.cells == MAJORITY_CELLS
    assert mapping.sites == MAJORITY_SITES
