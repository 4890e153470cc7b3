# ------------------------------------------------------------------------------
# test_fragment.py  wadsum.mk in a stand-alone flow design
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wadsum import blockcells

REPO = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = REPO / "tests/cases/fragment/config.mk"
WADSUM_LEF = REPO / "build/lef/wadsum.lef"
PATHS = {"default": {}, "swap": {"SWAP_ARITH_OPERATORS": 1, "OPENROAD_HIERARCHICAL": 1}}

# A WADSUM_ setting or make flags of the caller would leak into every run.
ENVIRONMENT = {name: value for name, value in os.environ.items() if not name.startswith(("WADSUM_", "MAKE"))}
ENVIRONMENT["TMPDIR"] = "/tmp"


def flow(work, *targets, config=CONFIG, **settings):
    command = ["make", "-j1", "--no-print-directory", "-f", str(FLOW_HOME / "Makefile"),
               f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
               *(f"{name}={value}" for name, value in settings.items()), *targets]
    return subprocess.run(command, capture_output=True, text=True, env=ENVIRONMENT, cwd=work, timeout=600)


def printed(work, *names, **settings):
    result = flow(work, *(f"print-{name}" for name in names), WADSUM_HOME=REPO, **settings)
    assert result.returncode == 0, result.stderr
    return {name: re.search(rf"^{name}: (.*)$", result.stdout, re.M).group(1).split() for name in names}


def lef_macros():
    return re.findall(r"^MACRO (\S+)", WADSUM_LEF.read_text(), re.M)


# ==============================================================================
# Synthesis on both platform paths
# ==============================================================================

@pytest.fixture(scope="module", params=PATHS)
def synthesis(request, tmp_path_factory):
    variant = request.param
    work = tmp_path_factory.mktemp(variant)
    result = flow(work, "synth", FLOW_VARIANT=variant, NUM_CORES=2, WADSUM_HOME=REPO, **PATHS[variant])
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    netlist = work / f"results/ihp-sg13g2/mul6/{variant}/1_2_yosys.v"
    stat = work / f"reports/ihp-sg13g2/mul6/{variant}/synth_stat.txt"
    return blockcells.instance_counts(netlist.read_text()), stat.read_text()


def test_multiplier_netlist_holds_wadsum_full_adders(synthesis):
    counts, _ = synthesis
    assert counts["fa_mirror_x1"] > 0


def test_synthesis_report_counts_the_netlist_full_adders(synthesis):
    counts, stat = synthesis
    match = re.search(r"^\s+(\d+)\s+[\d.E+]+\s+fa_mirror_x1$", stat, re.M)
    assert match, "fa_mirror_x1 is not in the synthesis report"
    assert int(match.group(1)) == counts["fa_mirror_x1"]


# ==============================================================================
# Settings the fragment exports
# ==============================================================================

def test_additional_gds_names_every_lef_macro(tmp_path):
    gds = printed(tmp_path, "ADDITIONAL_GDS")["ADDITIONAL_GDS"]
    assert lef_macros()
    for macro in lef_macros():
        assert str(REPO / f"build/gds/{macro}.gds") in gds


def test_adder_map_is_the_wadsum_cells_map(tmp_path):
    assert printed(tmp_path, "ADDER_MAP_FILE")["ADDER_MAP_FILE"] == [str(REPO / "block/techmap/wadsum_cells.v")]


@pytest.mark.parametrize("area_mode, arguments", [
    ({}, []),
    ({"WADSUM_AREA_MODE": 1}, ["-extra-map", str(REPO / "block/techmap/wadsum_map.v")]),
], ids=["default", "area"])
def test_only_area_mode_adds_the_operator_map(area_mode, arguments, tmp_path):
    assert printed(tmp_path, "SYNTH_OPERATIONS_ARGS", **area_mode)["SYNTH_OPERATIONS_ARGS"] == arguments


# ==============================================================================
# Missing views and settings
# ==============================================================================

def wadsum_home(folder, views):
    (folder / "block").mkdir(parents=True)
    shutil.copy(REPO / "block/wadsum.mk", folder / "block")
    for view in views:
        (folder / view).parent.mkdir(parents=True, exist_ok=True)
        (folder / view).symlink_to(REPO / view)
    return folder


def test_unbuilt_wadsum_home_stops_naming_the_lef(tmp_path):
    home = wadsum_home(tmp_path / "wadsum", [])
    result = flow(tmp_path, "print-ADDER_MAP_FILE", WADSUM_HOME=home)
    assert result.returncode != 0
    assert f"{home}/build/lef/wadsum.lef is missing" in result.stderr
    assert f"run make in {home}" in result.stderr


def test_missing_gds_stops_naming_it(tmp_path):
    *built, missing = lef_macros()
    libraries = [path.relative_to(REPO) for path in (REPO / "build/lib").glob("*.lib")]
    views = [WADSUM_LEF.relative_to(REPO), *libraries, *(f"build/gds/{macro}.gds" for macro in built)]
    home = wadsum_home(tmp_path / "wadsum", views)
    result = flow(tmp_path, "print-ADDER_MAP_FILE", WADSUM_HOME=home)
    assert result.returncode != 0
    assert f"{home}/build/gds/{missing}.gds is missing" in result.stderr
    assert f"run make in {home}" in result.stderr


@pytest.mark.parametrize("settings", [{}, {"WADSUM_HOME": ""}], ids=["unset", "empty"])
def test_fragment_stops_without_wadsum_home(settings, tmp_path):
    config = tmp_path / "config.mk"
    config.write_text(f"include {REPO}/block/wadsum.mk\n")
    result = flow(tmp_path, "print-ADDER_MAP_FILE", config=config, **settings)
    assert result.returncode != 0
    assert "set WADSUM_HOME to the wadsum folder" in result.stderr


def test_lef_without_macros_stops(tmp_path):
    libraries = [path.relative_to(REPO) for path in (REPO / "build/lib").glob("*.lib")]
    home = wadsum_home(tmp_path / "wadsum", libraries)
    (home / "build/lef").mkdir(parents=True)
    (home / "build/lef/wadsum.lef").write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    result = flow(tmp_path, "print-ADDER_MAP_FILE", WADSUM_HOME=home)
    assert result.returncode != 0
    assert "names no macro" in result.stderr


@pytest.mark.parametrize("wrapping", [PATHS["swap"], {"SYNTH_WRAPPED_OPERATORS": 1, "OPENROAD_HIERARCHICAL": 1}],
                         ids=["swap", "wrapped"])
def test_area_mode_with_wrapped_operators_stops(tmp_path, wrapping):
    result = flow(tmp_path, "print-SYNTH_OPERATIONS_ARGS", WADSUM_HOME=REPO, WADSUM_AREA_MODE=1, **wrapping)
    assert result.returncode != 0
    assert "WADSUM_AREA_MODE has no effect with SWAP_ARITH_OPERATORS or SYNTH_WRAPPED_OPERATORS" in result.stderr


@pytest.mark.parametrize("setting, message", [
    ({"ADDER_MAP_FILE": "/designs/own_adders.v"}, "ADDER_MAP_FILE is already set to /designs/own_adders.v"),
    ({"WADSUM_AREA_MODE": 1, "SYNTH_OPERATIONS_ARGS": "-booth"}, "which is already -booth"),
], ids=["adder map", "operations"])
def test_a_design_setting_the_fragment_owns_stops(tmp_path, setting, message):
    result = flow(tmp_path, "print-ADDER_MAP_FILE", WADSUM_HOME=REPO, **setting)
    assert result.returncode != 0
    assert message in result.stderr
