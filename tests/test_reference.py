# ------------------------------------------------------------------------------
# test_reference.py  stored kit-only figures against their inputs
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from wadsum import reference

REPO = Path(__file__).resolve().parent.parent
STORED = REPO / "block/reference"
RUNS = ("ripple8_kit", "mul4x4_kit", "mac8_kit", "mac8_kit_search")
TOOLS = (("echo", "tool 1.0"),)


@pytest.mark.parametrize("run", RUNS)
def test_stored_reference_matches_its_inputs(run):
    reference.check(run.split("_")[0], STORED / f"{run}.figures", search=run.endswith("_search"))


def test_every_stored_reference_is_checked():
    assert sorted(path.stem for path in STORED.glob("*.figures")) == sorted(RUNS)


# ==============================================================================
# Digest on a small copy
# ==============================================================================

@pytest.fixture
def copy(tmp_path):
    repo, flow = tmp_path / "repo", tmp_path / "flow"
    for name in ("block/ripple8", "block/rtl"):
        shutil.copytree(REPO / name, repo / name)
    for name in reference.SHARED:
        (repo / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(REPO / name, repo / name)
    for name in reference.FLOW:
        (flow / name).mkdir(parents=True)
    (flow / "Makefile").rmdir()
    (flow / "Makefile").write_text("all:\n")
    (flow / "platforms/ihp-sg13g2/config.mk").write_text("export PLATFORM = ihp-sg13g2\n")
    (flow / "scripts/synth.tcl").write_text("synth\n")

    data = tmp_path / "yosys"
    (data / "plugins").mkdir(parents=True)
    (data / "techmap.v").write_text("module _90_alu; endmodule\n")
    (data / "plugins/slang.so").write_bytes(b"\x7fELF machine one")
    return repo, flow


def data_folder(copy):
    return copy[1].parent / "yosys"


def digests(copy, tools=TOOLS, programs=("sh",), search=False):
    repo, flow = copy
    return reference.digests("ripple8", repo, flow, tools, programs, ("echo", str(data_folder(copy))), search)


def digest(copy, tools=TOOLS, programs=("sh",)):
    return digests(copy, tools, programs)["total"]


@pytest.mark.parametrize("name", ["block/ripple8/config.mk", "block/rtl/adder8.v", "block/constraint.sdc",
                                  "block/figures.tcl", "flow/Makefile", "flow/scripts/synth.tcl",
                                  "flow/platforms/ihp-sg13g2/config.mk"])
def test_one_changed_input_changes_the_digest(copy, name):
    before = digest(copy)
    repo, flow = copy
    path = flow / name.removeprefix("flow/") if name.startswith("flow/") else repo / name
    path.write_text(path.read_text() + "\n")
    assert digest(copy) != before


def test_a_new_rtl_file_tool_version_or_program_changes_the_digest(copy):
    before = digest(copy)
    assert digest(copy, (("echo", "tool 1.1"),)) != before
    assert digest(copy, programs=("sh", "echo")) != before
    (copy[1] / "scripts/abc.script").write_text("strash\n")
    assert digest(copy) != before
    (copy[1] / "scripts/abc.script").unlink()
    (copy[0] / "block/rtl/extra.v").write_text("module extra; endmodule\n")
    assert digest(copy) != before


# ==============================================================================
# Yosys data folder
# ==============================================================================

def test_plugin_written_at_machine_start_leaves_the_digest_alone(copy):
    before = digests(copy)
    (data_folder(copy) / "plugins/slang.so").write_bytes(b"\x7fELF machine two")
    (data_folder(copy) / "plugins/ghdl.so").write_bytes(b"\x7fELF")
    assert digests(copy) == before


def test_changed_techmap_file_changes_the_yosys_data_digest_alone(copy):
    before = digests(copy)
    (data_folder(copy) / "techmap.v").write_text("module _90_alu; wire x; endmodule\n")
    after = digests(copy)
    assert reference.changed(before, after) == ["yosys_data"]
    assert after["total"] != before["total"]


def test_folder_named_like_plugins_below_the_top_is_hashed(copy):
    before = digest(copy)
    (data_folder(copy) / "include/plugins").mkdir(parents=True)
    (data_folder(copy) / "include/plugins/kernel.h").write_text("#pragma once\n")
    assert digest(copy) != before


@pytest.mark.parametrize("change, component", [
    (lambda repo, flow: (repo / "block/constraint.sdc").write_text("# changed\n"), "block"),
    (lambda repo, flow: (flow / "scripts/synth.tcl").write_text("synth -flatten\n"), "flow"),
    (lambda repo, flow: (flow.parent / "yosys/techmap.v").write_text("\n"), "yosys_data"),
])
def test_each_change_names_its_own_component(copy, change, component):
    before = digests(copy)
    change(*copy)
    assert reference.changed(before, digests(copy)) == [component]


def test_changed_programs_and_versions_are_named():
    old = {name: "0" * 64 for name in reference.COMPONENTS + ("total",)}
    new = dict(old, programs="1" * 64, versions="2" * 64, total="3" * 64)
    assert reference.changed(old, new) == ["programs", "versions"]
    assert reference.changed(new, old) == ["programs", "versions"]
    assert reference.changed(old, dict(old, total="3" * 64)) == ["total"]


def test_digest_is_repeatable(copy):
    assert digest(copy) == digest(copy)


def test_pair_clock_is_an_input_of_the_pair_run_only(copy):
    repo, flow = copy
    search = digests(copy, search=True)
    pair = digest(copy)
    (repo / "block/ripple8/clock.mk").write_text("export BLOCK_CLOCK_NS = 9.99\n")
    assert digests(copy, search=True) == search
    assert digest(copy) != pair


@pytest.fixture
def stubs(copy, monkeypatch):
    monkeypatch.setattr(reference, "TOOLS", TOOLS)
    monkeypatch.setattr(reference, "PROGRAMS", ("sh",))
    monkeypatch.setattr(reference, "DATA", ("echo", str(data_folder(copy))))
    return copy


def started_run(folder, repo, flow):
    """Figures of a kit-only run and the stamp it started from."""
    figures = folder / "ripple8_kit.figures"
    figures.write_text("cell_area_um2 = 1.0\n")
    stamp = folder / "ripple8_kit.run"
    reference.write_stamp("ripple8", stamp, repo, flow)
    return figures, stamp


def test_stale_reference_fails_and_a_fresh_one_passes(stubs, tmp_path):
    repo, flow = stubs
    figures, stamp = started_run(tmp_path, repo, flow)
    stored = tmp_path / "stored" / "ripple8_kit.figures"
    reference.write("ripple8", figures, stamp, stored, repo, flow)
    reference.check("ripple8", stored, repo, flow)
    (repo / "block/ripple8/ripple8.v").write_text("module ripple8; endmodule\n")
    with pytest.raises(reference.ReferenceError, match=r"stale.*\(block: stored"):
        reference.check("ripple8", stored, repo, flow)


def test_stale_message_names_every_changed_component(stubs, tmp_path):
    repo, flow = stubs
    figures, stamp = started_run(tmp_path, repo, flow)
    stored = tmp_path / "stored" / "ripple8_kit.figures"
    reference.write("ripple8", figures, stamp, stored, repo, flow)
    (flow / "Makefile").write_text("all: finish\n")
    (data_folder(stubs) / "techmap.v").write_text("\n")
    with pytest.raises(reference.ReferenceError, match=r"\(flow, yosys_data: stored"):
        reference.check("ripple8", stored, repo, flow)


def test_stored_reference_holds_each_component_and_the_total(stubs, tmp_path):
    repo, flow = stubs
    figures, stamp = started_run(tmp_path, repo, flow)
    stored = tmp_path / "ripple8_kit.stored"
    reference.write("ripple8", figures, stamp, stored, repo, flow)
    lines = stored.read_text().splitlines()
    assert lines[1] == "cell_area_um2 = 1.0"
    assert [line.split(" = ")[0] for line in lines[2:]] == \
        [f"digest.{name}" for name in reference.COMPONENTS] + ["digest"]
    assert reference.read_digests(stored, "kit-only reference") == reference.digests("ripple8", repo, flow)


def test_figures_of_a_run_on_older_inputs_are_not_stored(stubs, tmp_path):
    repo, flow = stubs
    figures, stamp = started_run(tmp_path, repo, flow)
    (flow / "scripts/synth.tcl").write_text("synth -flatten\n")
    with pytest.raises(reference.ReferenceError, match=r"\(flow: run .*route it again"):
        reference.write("ripple8", figures, stamp, tmp_path / "out.figures", repo, flow)
    assert not (tmp_path / "out.figures").exists()


def test_stamp_is_rewritten_only_when_the_digest_changes(stubs, tmp_path):
    repo, flow = stubs
    stamp = tmp_path / "ripple8_kit.stamp"
    reference.write_stamp("ripple8", stamp, repo, flow)
    first = stamp.stat().st_mtime_ns
    reference.write_stamp("ripple8", stamp, repo, flow)
    assert stamp.stat().st_mtime_ns == first
    (repo / "block/constraint.sdc").write_text("# changed\n")
    before = stamp.read_text()
    reference.write_stamp("ripple8", stamp, repo, flow)
    assert stamp.read_text() != before
    (tmp_path / "before.stamp").write_text(before)
    assert reference.changed(reference.read_digests(tmp_path / "before.stamp", "run stamp"),
                             reference.read_digests(stamp, "run stamp")) == ["block"]


# ==============================================================================
# Missing and garbled inputs
# ==============================================================================

def complete(**changes):
    lines = {f"digest.{name}": "0" * 64 for name in reference.COMPONENTS}
    lines["digest"] = "1" * 64
    lines.update(changes)
    return "".join(f"{key} = {value}\n" for key, value in lines.items() if value is not None)


@pytest.mark.parametrize("text", ["cell_area_um2 = 1.0\n", "digest = " + "1" * 64 + "\n",
                                  complete(digest="12ab"), complete(**{"digest.flow": None}),
                                  complete() + "digest = " + "1" * 64 + "\n",
                                  complete() + "digest.plugins = " + "2" * 64 + "\n",
                                  complete(**{"digest.yosys_data": "0" * 63}),
                                  complete() + "cell area 1.0\n"])
def test_garbled_stored_digest_fails(tmp_path, text):
    path = tmp_path / "ripple8_kit.figures"
    path.write_text(text)
    with pytest.raises(reference.ReferenceError):
        reference.read_digests(path, "kit-only reference")


def test_missing_stored_reference_fails(tmp_path):
    with pytest.raises(reference.ReferenceError, match="no such kit-only reference"):
        reference.read_digests(tmp_path / "none_kit.figures", "kit-only reference")


def test_missing_input_fails(copy):
    repo, flow = copy
    (repo / "block/constraint.sdc").unlink()
    with pytest.raises(reference.ReferenceError, match="constraint.sdc"):
        digest(copy)
    with pytest.raises(reference.ReferenceError, match="no such block configuration"):
        reference.digests("nodesign", repo, flow, TOOLS, ("sh",), ("echo", str(data_folder(copy))))


def test_missing_flow_folder_fails(copy):
    shutil.rmtree(copy[1] / "platforms/common")
    with pytest.raises(reference.ReferenceError, match="no such flow input"):
        digest(copy)


@pytest.mark.parametrize("tools", [(("true",),), (("nokit-tool", "-V"),), (("false",),)])
def test_tool_without_a_version_fails(copy, tools):
    with pytest.raises(reference.ReferenceError):
        digest(copy, tools)


def test_missing_program_or_data_folder_fails(copy):
    with pytest.raises(reference.ReferenceError, match="not on PATH"):
        digest(copy, programs=("nokit-abc",))
    with pytest.raises(reference.ReferenceError, match="no data folder"):
        reference.digests("ripple8", *copy, TOOLS, ("sh",), ("echo", str(copy[1].parent / "none")))


def test_figures_holding_a_digest_are_not_stored_again(stubs, tmp_path):
    figures = tmp_path / "ripple8_kit.figures"
    figures.write_text("digest = " + "0" * 64 + "\n")
    stamp = tmp_path / "ripple8_kit.run"
    reference.write_stamp("ripple8", stamp, *stubs)
    with pytest.raises(reference.ReferenceError, match="already holds a digest"):
        reference.write("ripple8", figures, stamp, tmp_path / "out.figures", *stubs)


def test_missing_run_stamp_fails(stubs, tmp_path):
    figures = tmp_path / "ripple8_kit.figures"
    figures.write_text("cell_area_um2 = 1.0\n")
    with pytest.raises(reference.ReferenceError, match="no such run stamp"):
        reference.write("ripple8", figures, tmp_path / "none.run", tmp_path / "out.figures", *stubs)
