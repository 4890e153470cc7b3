# ------------------------------------------------------------------------------
# test_sdf.py  slow-corner SDF from OpenSTA on the Verilog model
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO     = Path(__file__).resolve().parent.parent
MODEL    = REPO / "build/verilog/wadsum.v"
SLOW_LIB = REPO / "build/lib/wadsum_slow_1p08V_125C.lib"

NETLIST = """\
module top (A, B, C, X, FA, FB, FCI, CO, S);
  input A, B, C, FA, FB, FCI;
  output X, CO, S;
  maj3_x1 majority (.A(A), .B(B), .C(C), .X(X));
  fa_mirror_x1 adder (.A(FA), .B(FB), .CI(FCI), .CO(CO), .S(S));
endmodule
"""

WRITE_SDF = """\
read_liberty {liberty}
read_verilog top.v
link_design top
set_input_transition {slew} [all_inputs]
set_load {load} [all_outputs]
write_sdf -no_timestamp -no_version -digits 6 slow.sdf
"""

# Every step sets its start levels, waits, then moves all of its inputs in
# one assignment; output changes are printed with the step's name.
BENCH = """\
`timescale 1ns/10fs
module bench;
  reg A, B, C, FA, FB, FCI;
  wire X, CO, S;
  reg [8*16:1] step;
  realtime start;
  top netlist (.A(A), .B(B), .C(C), .X(X), .FA(FA), .FB(FB), .FCI(FCI), .CO(CO), .S(S));
  always @(X) $display("X %0s %b %.6f", step, X, $realtime - start);
  always @(CO) $display("CO %0s %b %.6f", step, CO, $realtime - start);

  task majority(input [2:0] first, input [2:0] second);
    begin
      step = "-"; {A, B, C} = first; #5;
      $sformat(step, "%b-%b", first, second); start = $realtime; {A, B, C} = second; #5;
    end
  endtask

  task adder(input [2:0] first, input [2:0] second);
    begin
      step = "-"; {FA, FB, FCI} = first; #5;
      $sformat(step, "%b-%b", first, second); start = $realtime; {FA, FB, FCI} = second; #5;
    end
  endtask

  initial begin
`ifdef annotate
    $sdf_annotate("slow.sdf", netlist);
`endif
    start = 0; step = "-"; {A, B, C, FA, FB, FCI} = 6'b0;
    majority(3'b011, 3'b000);
    majority(3'b100, 3'b111);
    majority(3'b011, 3'b001);
    majority(3'b011, 3'b010);
    majority(3'b100, 3'b110);
    majority(3'b100, 3'b101);
    adder(3'b011, 3'b000);
    adder(3'b011, 3'b001);
    adder(3'b011, 3'b010);
    $finish;
  end
endmodule
"""

INPUTS = {"majority": ("A", "B", "C"), "adder": ("A", "B", "CI")}
OUTPUT = {"majority": "X", "adder": "CO"}

# instance, start and end levels, moving inputs, output edge
TRANSITIONS = [
    ("majority", "011", "000", ("B", "C"),  "fall"),
    ("majority", "100", "111", ("B", "C"),  "rise"),
    ("majority", "011", "001", ("B",),      "fall"),
    ("majority", "011", "010", ("C",),      "fall"),
    ("majority", "100", "110", ("B",),      "rise"),
    ("majority", "100", "101", ("C",),      "rise"),
    ("adder",    "011", "000", ("B", "CI"), "fall"),
    ("adder",    "011", "001", ("B",),      "fall"),
    ("adder",    "011", "010", ("CI",),     "fall"),
]
MULTI  = [t for t in TRANSITIONS if len(t[3]) > 1]
SINGLE = [t for t in TRANSITIONS if len(t[3]) == 1]


def label(transition):
    return f"{transition[0]}_{transition[1]}_{transition[2]}"


# ==============================================================================
# Helpers
# ==============================================================================

def built(path):
    assert path.is_file(), f"{path} is built by make before the tests"
    return path


def tool(name):
    assert shutil.which(name), f"{name} is not on PATH"
    return name


def stated_point(model):
    found = re.search(r"input slew ([\d.]+) ns and load ([\d.]+) pF", model.read_text())
    assert found, f"{model} states no slew and load"
    return float(found.group(1)), float(found.group(2))


def cell_blocks(sdf):
    """{instance: text} of the CELL entries, the top entry under ''."""
    blocks = {}
    for block in re.split(r"\(CELL\s", sdf)[1:]:
        instance = re.search(r"\(INSTANCE\s*([^)\s]*)\s*\)", block)
        assert instance, block
        blocks[instance.group(1)] = block
    return blocks


def iopaths(block):
    """(condition or None, input, output, rise, fall) per IOPATH, the max of each triple."""
    entries = []
    pattern = r"(?:\(COND ([^()]+?)\s*)?\(IOPATH (\S+) (\S+) \(([^)]*)\) \(([^)]*)\)\)"
    for condition, source, target, rise, fall in re.findall(pattern, block):
        entries.append((condition or None, source, target, float(rise.split(":")[-1]), float(fall.split(":")[-1])))
    return entries


def unconditional(sdf):
    """{(instance, input, output): (rise, fall)} of the IOPATH entries without COND."""
    table = {}
    for instance, block in cell_blocks(sdf).items():
        for condition, source, target, rise, fall in iopaths(block):
            if condition is None:
                assert (instance, source, target) not in table
                table[instance, source, target] = (rise, fall)
    return table


def write_sdf(folder):
    # the model's own slew and load
    slew, load = stated_point(built(MODEL))
    (folder / "top.v").write_text(NETLIST)
    (folder / "sdf.tcl").write_text(WRITE_SDF.format(liberty=built(SLOW_LIB), slew=slew, load=load))
    done = subprocess.run([tool("sta"), "-no_init", "-exit", "sdf.tcl"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"warning|error", done.stdout + done.stderr, re.I), done.stdout + done.stderr
    sdf = folder / "slow.sdf"
    assert sdf.is_file() and sdf.stat().st_size > 0, done.stdout + done.stderr
    return sdf.read_text()


def simulate(folder, *defines):
    """{(instance, step): (level, delay ns)} of the named steps, and the run's log."""
    (folder / "bench.v").write_text(BENCH)
    # OpenSTA writes min::max triples with no typical value; -Tmax takes the max.
    build = subprocess.run([tool("iverilog"), "-gspecify", "-ginterconnect", "-Tmax", "-g2012", *defines,
                            "-o", "bench.vvp", str(built(MODEL)), "top.v", "bench.v"],
                           cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", "bench.vvp", "-sdf-warn"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    changes = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] in ("X", "CO") and fields[1] != "-":
            instance = "majority" if fields[0] == "X" else "adder"
            assert (instance, fields[1]) not in changes, run.stdout
            changes[instance, fields[1]] = (fields[2], float(fields[3]))
    return changes, run.stdout


def measured(changes, transition):
    instance, first, second, _, edge = transition
    level, delay = changes[instance, f"{first}-{second}"]
    assert level == ("1" if edge == "rise" else "0")
    return delay


def single_partners(transition):
    """The single-input steps from the same start levels, one per moving input."""
    instance, first, _, moving, edge = transition
    found = []
    for other in SINGLE:
        if other[0] == instance and other[1] == first and other[3][0] in moving and other[4] == edge:
            found.append(other)
    assert len(found) == len(moving), transition
    return found


# ==============================================================================
# Runs
# ==============================================================================

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sdf")
    sdf = write_sdf(folder)
    results = {"sdf": sdf}
    # typical branch with slow SDF, then both branches bare
    for run, defines in (("annotated", ["-Dannotate"]), ("slow", ["-Dslow_1p08V_125C"]), ("typical", [])):
        results[run], results[f"{run}_log"] = simulate(folder, *defines)
    return results


# ==============================================================================
# SDF from OpenSTA
# ==============================================================================

def test_sdf_has_no_edge_paths(runs):
    blocks = cell_blocks(runs["sdf"])
    assert set(blocks) == {"", "majority", "adder"}
    assert '(CELLTYPE "maj3_x1")' in blocks["majority"] and '(CELLTYPE "fa_mirror_x1")' in blocks["adder"]
    assert not re.search(r"posedge|negedge|\(IOPATH \(", runs["sdf"])

    for instance, outputs in (("majority", {"X"}), ("adder", {"CO", "S"})):
        entries = iopaths(blocks[instance])
        assert len(entries) == blocks[instance].count("(IOPATH")
        inputs = set(INPUTS[instance])
        assert {(source, target) for _, source, target, *_ in entries} == {(i, o) for i in inputs for o in outputs}
        # one plain IOPATH per pin pair
        plain = [(source, target) for condition, source, target, *_ in entries if condition is None]
        assert sorted(plain) == sorted((i, o) for i in inputs for o in outputs)


# ==============================================================================
# Annotated model
# ==============================================================================

def test_icarus_drops_cond_entries(runs):
    # Icarus 13 parses COND entries and discards them, saying so only under -sdf-warn.
    log = runs["annotated_log"]
    warnings = [line for line in log.splitlines() if line.startswith("SDF ")]
    assert warnings, log
    assert all(line.endswith("COND not supported.") for line in warnings), log
    assert len(warnings) == runs["sdf"].count("(COND"), log
    assert not [line for line in runs["slow_log"].splitlines() if line.startswith("SDF ")]


@pytest.mark.parametrize("transition", TRANSITIONS, ids=[label(t) for t in TRANSITIONS])
def test_annotated_delay_is_the_fastest_plain_iopath(runs, transition):
    # Icarus puts an IOPATH without edge onto every path between its two pins,
    # edge-sensitive and conditional ones included.
    instance, _, _, moving, edge = transition
    table = unconditional(runs["sdf"])
    expected = min(table[instance, pin, OUTPUT[instance]][0 if edge == "rise" else 1] for pin in moving)
    assert measured(runs["annotated"], transition) == pytest.approx(expected, abs=2e-5)


@pytest.mark.parametrize("transition", SINGLE, ids=[label(t) for t in SINGLE])
def test_single_input_changes_take_slow_delays(runs, transition):
    # With COND dropped, a path takes the slowest side state's delay, not its own.
    annotated = measured(runs["annotated"], transition)
    assert annotated == pytest.approx(measured(runs["slow"], transition), rel=0.03)
    assert annotated > 1.3 * measured(runs["typical"], transition)


@pytest.mark.parametrize("transition", MULTI, ids=[label(t) for t in MULTI])
def test_slow_sdf_gives_multi_input_changes_single_input_delays(runs, transition):
    # SDF has no entry for the edge paths, and the plain IOPATH of each moving
    # input overwrites them, so the multi-input speed-up is lost.
    annotated = measured(runs["annotated"], transition)
    singles = [measured(runs["annotated"], other) for other in single_partners(transition)]
    assert annotated == pytest.approx(min(singles), abs=2e-5)

    # against the edge paths of each branch
    slow = measured(runs["slow"], transition)
    typical = measured(runs["typical"], transition)
    assert 1.4 < annotated / slow < 1.8
    assert annotated > 2 * typical
