# ------------------------------------------------------------------------------
# activity_power.py  zero-delay activity power against ngspice
# ------------------------------------------------------------------------------

import argparse
import bisect
import math
import random
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import sizing

from wadsum import bench, characterise
from wadsum.catalogue import cell as find_cell

BUILD     = sizing.ROOT / "build" / "probes" / "activity_power"
NETLIST   = sizing.ROOT / "build" / "extracted" / "fa_mirror_x1.spice"
LIBERTY   = sizing.ROOT / "build" / "lib" / "wadsum_typ_1p20V_25C.lib"
MODELS    = sizing.ROOT / "build" / "verilog" / "wadsum.v"
LEF       = sizing.ROOT / "build" / "lef" / "wadsum.lef"
LIMITS    = sizing.ROOT / "signoff" / "wadsum.limits.toml"
REPORT    = sizing.ROOT / "reports" / "activity_power.md"
COMMAND   = "python tools/probes/activity_power.py"

CELL      = find_cell("fa_mirror_x1")
CORNER    = "typ_1p20V_25C"
SEED      = 20
CYCLES    = 200
PERIOD_NS = 2.0
SLEW_NS   = 0.0966           # index_1 point of the power tables
LOAD_PF   = 0.0234           # index_2 point of the power tables
STEP_PS   = 50               # largest transient step

TOP       = "activity_top"
INSTANCE  = "adder"
BENCH     = "tb"
DUT       = "dut"

# The characteriser's options with trtol at 1, as its 0.1 serves slews alone.
# Between the two the drawn charge moved by under 0.1 % at two thirds of the
# run time. At the default of 7 it moved by up to 0.6 % with the step.
OPTIONS   = "method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16 trtol=1"

# Over seeds 1 to 4 and 20 the glitch-free ratio stayed within 0.4 % of 1.
# That spread comes from 200 cycles sampling the arcs unevenly where OpenSTA
# weights them evenly. 3 % leaves room for a rebuilt library, while a factor
# of 2 in internal power, the smaller term, moves the ratio by 16 % or more.
TOLERANCE = 0.03


class ProbeError(Exception):
    pass


# ==============================================================================
# Sequences
# ==============================================================================


@dataclass(frozen=True)
class Sequence:
    name:        str
    label:       str
    glitch_free: bool
    vectors:     tuple       # levels of A, B, CI, the first at time zero, then one per cycle


def one_input_vectors(count, seed):
    rng = random.Random(seed)
    levels = [rng.randrange(2) for _ in CELL.inputs]
    vectors = [tuple(levels)]
    for _ in range(count):
        levels[rng.randrange(len(CELL.inputs))] ^= 1
        vectors.append(tuple(levels))
    return tuple(vectors)


def random_vectors(count, seed):
    rng = random.Random(seed)
    return tuple(tuple(rng.randrange(2) for _ in CELL.inputs) for _ in range(count + 1))


def sequences(count=CYCLES, seed=SEED):
    return (Sequence("one_input", "one input per cycle", True, one_input_vectors(count, seed)),
            Sequence("random", "random levels", False, random_vectors(count, seed)))


def window_ns(vectors):
    """Both routes run from time zero to one period after the last change."""
    return len(vectors) * PERIOD_NS


def moved(before, after):
    return sum(a != b for a, b in zip(before, after))


def output_level(output, levels):
    return CELL.evaluate(output, dict(zip(CELL.inputs, levels)))


def output_toggles(vectors, output):
    return sum(output_level(output, a) != output_level(output, b) for a, b in zip(vectors, vectors[1:]))


# ==============================================================================
# Tools
# ==============================================================================


def run_tool(command, folder, log, what):
    """Output of one tool run; a missing tool, an exit code or a warning fails."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ProbeError(f"{what}: {command[0]} is not on PATH") from None
    text = done.stdout + done.stderr
    (Path(folder) / log).write_text(text)
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if done.returncode:
        raise ProbeError(f"{what}: {command[0]} exit {done.returncode}"
                         f"{': ' + lines[-1] if lines else ''}; see {Path(folder) / log}")
    warnings = [line for line in lines if "warning" in line.lower()]
    if warnings:
        raise ProbeError(f"{what}: {warnings[0]}; see {Path(folder) / log}")
    return text


# ==============================================================================
# Zero-delay route
# ==============================================================================


def connections():
    return ", ".join(f".{port}({port})" for port in (*CELL.inputs, *CELL.outputs))


def netlist_text():
    return "\n".join([f"module {TOP} ({', '.join((*CELL.inputs, *CELL.outputs))});",
                      f"  input {', '.join(CELL.inputs)};",
                      f"  output {', '.join(CELL.outputs)};",
                      f"  {CELL.name} {INSTANCE} ({connections()});",
                      "endmodule", ""])


def testbench_text(vectors):
    inputs, width = ", ".join(CELL.inputs), len(CELL.inputs)
    word = lambda levels: f"{width}'b{''.join(map(str, levels))}"
    return "\n".join(["`timescale 1ns/1ps",
                      f"module {BENCH};",
                      f"  reg {inputs};",
                      f"  wire {', '.join(CELL.outputs)};",
                      f"  {TOP} {DUT} ({connections()});",
                      "  initial begin",
                      '    $dumpfile("activity.vcd");',
                      f"    $dumpvars(0, {BENCH});",
                      f"    {{{inputs}}} = {word(vectors[0])};",
                      *(f"    #{PERIOD_NS:g} {{{inputs}}} = {word(levels)};" for levels in vectors[1:]),
                      # the VCD's last timestamp ends the window that OpenSTA divides by
                      f"    #{PERIOD_NS:g} $finish;",
                      "  end",
                      "endmodule", ""])


def simulate_vcd(folder, vectors, models=MODELS):
    """Icarus run of the testbench without specify delays; returns the VCD."""
    if not Path(models).is_file():
        raise ProbeError(f"no Verilog models {models}; run make verilog")
    (folder / "netlist.v").write_text(netlist_text())
    (folder / "tb.v").write_text(testbench_text(vectors))
    run_tool(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", "netlist.v", str(models)], folder,
             "iverilog.log", "compile")
    run_tool(["vvp", "-n", "tb.vvp"], folder, "vvp.log", "simulation")
    vcd = folder / "activity.vcd"
    if not vcd.is_file():
        raise ProbeError(f"vvp wrote no {vcd}")
    return vcd


UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


def vcd_toggles(vcd, scope=(BENCH, DUT)):
    """({name: value changes after time zero} of the one-bit signals in scope, last timestamp in ns)."""
    try:
        text = Path(vcd).read_text()
    except OSError as problem:
        raise ProbeError(f"no VCD {vcd}: {problem.strerror}") from None
    unit = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not unit:
        raise ProbeError(f"{vcd} has no timescale")
    scale = int(unit.group(1)) * UNITS[unit.group(2)]

    names, path, values, counts, last = {}, [], {}, {}, 0
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "$scope":
                path.append(fields[2])
            elif fields[0] == "$upscope":
                path.pop()
            elif fields[0] == "$var" and tuple(path) == scope and fields[2] == "1":
                names[fields[3]] = fields[4]
            elif fields[0].startswith("#"):
                last = int(fields[0][1:])
            elif fields[0][0] in "01xXzZ" and fields[0][1:] in names:
                name, value = names[fields[0][1:]], fields[0][0]
                if last > 0 and values.get(name) != value:
                    counts[name] = counts.get(name, 0) + 1
                values[name] = value
        except (IndexError, ValueError):
            raise ProbeError(f"{vcd} line {number} cannot be read: {line.strip()!r}") from None
    if not names:
        raise ProbeError(f"{vcd} has no signals under {'.'.join(scope)}")
    return {name: counts.get(name, 0) for name in names.values()}, last * scale


def power_script(vcd, liberty=LIBERTY):
    kit_lef = bench.kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    # openroad links a netlist only against a technology and the cells' LEF
    return "\n".join([f"read_lef {kit_lef}",
                      f"read_lef {LEF}",
                      f"read_liberty {liberty}",
                      "read_verilog netlist.v",
                      f"link_design {TOP}",
                      # read_vcd needs a clock, though no input is timed from it
                      f"create_clock -name vcd -period {PERIOD_NS:g}",
                      f"set_input_transition {SLEW_NS:g} [all_inputs]",
                      f"set_load {LOAD_PF:g} [get_ports {{{' '.join(CELL.outputs)}}}]",
                      f"read_vcd -scope {BENCH}/{DUT} {vcd}",
                      'puts "---- annotation"',
                      "report_activity_annotation -report_unannotated",
                      'puts "---- power"',
                      f"report_power -instances [get_cells {INSTANCE}] -digits 8",
                      'puts "---- end"', ""])


def run_opensta(folder, vcd, liberty=LIBERTY):
    vcd = Path(vcd)
    if not vcd.is_file():
        raise ProbeError(f"no VCD {vcd}")
    for path, target in ((liberty, "liberty"), (LEF, "lef")):
        if not Path(path).is_file():
            raise ProbeError(f"no {path}; run make {target}")
    (folder / "power.tcl").write_text(power_script(vcd.resolve(), liberty))
    return run_tool(["openroad", "-no_init", "-exit", "power.tcl"], folder, "openroad.log", "OpenSTA")


def section(text, name):
    match = re.search(rf"^---- {name}\n(.*?)^---- ", text, re.M | re.S)
    if not match:
        raise ProbeError(f"the OpenSTA log has no {name} section")
    return match.group(1)


def read_annotation(text, pins=2 * len(CELL.inputs + tuple(CELL.outputs))):
    """Count of pins annotated from the VCD; an unannotated pin, or a count other than pins, fails."""
    body = section(text, "annotation")
    annotated = re.search(r"^\s*vcd\s+(\d+)\s*$", body, re.M)
    unannotated = re.search(r"^\s*unannotated\s+(\d+)\s*$", body, re.M)
    if not annotated or not unannotated:
        raise ProbeError(f"report_activity_annotation gives no vcd and unannotated counts:\n{body}")
    if int(unannotated.group(1)):
        listed = body.partition("Unannotated pins:")[2].split()
        raise ProbeError(f"{unannotated.group(1)} pins have no VCD activity: {' '.join(listed)}")
    if int(annotated.group(1)) != pins:
        raise ProbeError(f"{annotated.group(1)} pins annotated from the VCD, {pins} expected")
    return pins


NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def read_power(text, instance=INSTANCE):
    """(internal, switching, leakage, total) of one instance, in watts."""
    body = section(text, "power")
    row = re.search(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{re.escape(instance)}\s*$",
                    body, re.M)
    if not row:
        raise ProbeError(f"report_power has no row for {instance}:\n{body}")
    internal, switching, leakage, total = map(float, row.groups())
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-5, abs_tol=1e-15):
        raise ProbeError(f"the report_power row of {instance} does not add up: {row.group(0).strip()}")
    return internal, switching, leakage, total


def zero_delay_power(folder, vectors):
    folder.mkdir(parents=True, exist_ok=True)
    vcd = simulate_vcd(folder, vectors)
    text = run_opensta(folder, vcd)
    read_annotation(text)
    toggles, end = vcd_toggles(vcd)
    if not math.isclose(end, window_ns(vectors), rel_tol=1e-9):
        raise ProbeError(f"{vcd} ends at {end:g} ns, not at the {window_ns(vectors):g} ns of the window")
    for output in CELL.outputs:
        if toggles.get(output) != output_toggles(vectors, output):
            raise ProbeError(f"{output} toggles {toggles.get(output)} times in {vcd}, "
                             f"{output_toggles(vectors, output)} by the truth table")
    return read_power(text), toggles


# ==============================================================================
# ngspice route
# ==============================================================================


def pwl_points(vectors, index, vdd):
    """Ramps of one input, each centred on the instant the testbench changes it."""
    ramp = characterise.ramp_ns(SLEW_NS)
    points = [(0.0, vectors[0][index] * vdd)]
    for step, (before, after) in enumerate(zip(vectors, vectors[1:]), start=1):
        if before[index] != after[index]:
            points += [(step * PERIOD_NS - ramp / 2, before[index] * vdd),
                       (step * PERIOD_NS + ramp / 2, after[index] * vdd)]
    return points + [(window_ns(vectors) + 1.0, vectors[-1][index] * vdd)]


def pwl_lines(name, node, points):
    pairs = [f"{time * 1e-9:.9g} {volts:.6g}" for time, volts in points]
    return [f"{name} {node} 0 pwl(", *(f"+ {' '.join(pairs[i:i + 6])}" for i in range(0, len(pairs), 6)), "+ )"]


def deck(vectors, corner, models, netlist=NETLIST):
    stop, node = window_ns(vectors), characterise.node
    header = characterise.deck_header(f"{CELL.name} activity power at {corner.name}", corner, netlist, models)
    lines = [*(f".option {OPTIONS}" if line.startswith(".option") else line for line in header),
             f"vvdd vdd 0 {corner.vdd:g}",
             "vvss vss 0 0"]
    for index, pin in enumerate(CELL.inputs):
        lines += pwl_lines(f"v{node(pin)}", node(pin), pwl_points(vectors, index, corner.vdd))
    lines += [f"xdut {' '.join(node(port) for port in CELL.ports)} {CELL.name}",
              *(f"cload_{node(output)} {node(output)} 0 {LOAD_PF:g}p" for output in CELL.outputs),
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 1p {stop:g}n 0 {STEP_PS:g}p",
              f"meas tran drawn integ i(vvdd) from=0 to={stop:g}n",
              "print drawn > drawn.txt",
              f"wrdata waves.txt {' '.join(f'v({node(output)})' for output in CELL.outputs)}",
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def read_drawn(path):
    """Charge that the VDD source delivers over the window, in coulombs."""
    if not Path(path).is_file():
        raise ProbeError(f"ngspice wrote no {path}")
    values = bench.printed_values(path, ProbeError)
    if "drawn" not in values:
        raise ProbeError(f"{path} has no value of drawn")
    # i(vvdd) flows into the source's plus node, so a drawn charge is negative
    return -values["drawn"]


@dataclass(frozen=True)
class Swing:
    crossings: int           # passes through half VDD
    dip:       float         # volts off the rail, largest over the cycles in which the output holds


def read_swings(path, vectors, vdd):
    """{output: Swing} from the wrdata waves of the outputs."""
    columns = [f"v({characterise.node(output)})" for output in CELL.outputs]
    try:
        waves = characterise.read_waves(path, columns, window_ns(vectors))
    except characterise.CharacteriseError as problem:
        raise ProbeError(str(problem)) from None

    times, ramp = waves["time"], characterise.ramp_ns(SLEW_NS)
    swings = {}
    for column, output in zip(columns, CELL.outputs):
        volts = waves[column]
        above = [value > vdd / 2 for value in volts]
        dip = 0.0
        for step, (before, after) in enumerate(zip(vectors, vectors[1:]), start=1):
            level = output_level(output, after)
            if level != output_level(output, before):
                continue
            start = bisect.bisect_left(times, (step * PERIOD_NS - ramp / 2) * 1e-9)
            stop = bisect.bisect_left(times, ((step + 1) * PERIOD_NS - ramp / 2) * 1e-9)
            dip = max([dip, *(abs(value - level * vdd) for value in volts[start:stop])])
        swings[output] = Swing(sum(a != b for a, b in zip(above, above[1:])), dip)
    return swings


def ngspice_power(folder, vectors, corner, models):
    try:
        bench.run_ngspice(deck(vectors, corner, models), folder, "activity")
    except bench.BenchError as problem:
        raise ProbeError(f"ngspice: {problem}") from None
    watts = read_drawn(folder / "drawn.txt") * corner.vdd / (window_ns(vectors) * 1e-9)
    return watts, read_swings(folder / "waves.txt", vectors, corner.vdd)


# ==============================================================================
# Comparison
# ==============================================================================


@dataclass(frozen=True)
class Verdict:
    ratio:  float            # zero-delay over ngspice
    agrees: bool


def compare(zero_delay, simulated, glitch_free, tolerance=TOLERANCE):
    """Zero-delay power against ngspice power, both in watts.

    On a glitch-free sequence the two must agree within the tolerance either
    way. Elsewhere ngspice may exceed the zero-delay figure by any amount, as
    glitches add energy, but may not fall below it by more than the tolerance."""
    for value, what in ((zero_delay, "zero-delay"), (simulated, "ngspice")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise ProbeError(f"the {what} power {value!r} is not a positive number")
    ratio = zero_delay / simulated
    agrees = abs(ratio - 1) <= tolerance if glitch_free else ratio - 1 <= tolerance
    return Verdict(ratio, agrees)


# ==============================================================================
# Probe
# ==============================================================================


@dataclass(frozen=True)
class Result:
    sequence: Sequence
    opensta:  tuple          # internal, switching, leakage, total in watts
    toggles:  dict           # zero-delay changes of each signal
    ngspice:  float          # watts
    swings:   dict           # Swing of each output in ngspice
    verdict:  Verdict


def probe_sequence(sequence, corner, models, folder):
    work = Path(folder) / sequence.name
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    opensta, toggles = zero_delay_power(work / "zero_delay", sequence.vectors)
    simulated, swings = ngspice_power(work / "ngspice", sequence.vectors, corner, models)
    return Result(sequence, opensta, toggles, simulated, swings,
                  compare(opensta[3], simulated, sequence.glitch_free))


def run(folder=BUILD, jobs=2):
    missing = [str(path) for path in (NETLIST, LIBERTY, MODELS, LEF) if not path.is_file()]
    if missing:
        raise ProbeError(f"no {', '.join(missing)}; run make extract views")
    try:
        corner = characterise.read_corner(LIMITS, CORNER)
        models, _ = characterise.kit_paths()
    except characterise.CharacteriseError as problem:
        raise ProbeError(str(problem)) from None
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda sequence: probe_sequence(sequence, corner, models, folder), sequences()))


# ==============================================================================
# Report
# ==============================================================================


def microwatts(watts):
    return f"{watts * 1e6:.3f}"


def report(results, corner):
    ramp = characterise.ramp_ns(SLEW_NS)
    window = window_ns(results[0].sequence.vectors)
    lines = [f"<!-- generated by {COMMAND}; rerun it rather than editing this file -->", "",
             "# wadsum activity power against ngspice", "",
             "## 1 Probe", "",
             f"reports/block.md gives each block's power from OpenSTA with the activity of a zero-delay simulation. "
             f"The probe compares that figure with ngspice on one {CELL.name} at {CORNER} "
             f"({corner.vdd:.2f} V, {corner.temp:g} C). Each input sequence holds {CYCLES} cycles of "
             f"{PERIOD_NS:g} ns from random seed {SEED}. Every input edge has a {SLEW_NS * 1000:g} ps "
             f"20 to 80 % slew (a {ramp * 1000:.0f} ps straight ramp), and each output has a "
             f"{LOAD_PF * 1000:g} fF load, both points of the power tables. In the first sequence exactly "
             f"one random input flips per cycle, so no output can glitch. In the second every input takes "
             f"a random level each cycle, so up to three inputs move at once.", "",
             f"In the zero-delay route Icarus Verilog 13 (`iverilog -g2012`, without `-gspecify`) simulates "
             f"a netlist that holds one {CELL.name}, with build/verilog/wadsum.v as its model, and writes a "
             f"VCD. `openroad -no_init -exit` then reads the kit's technology LEF, build/lef/wadsum.lef, "
             f"build/lib/wadsum_{CORNER}.lib, the netlist and the VCD (`read_vcd -scope {BENCH}/{DUT}`), "
             f"with the slew set by `set_input_transition` and the load by `set_load`. "
             f"`report_power -instances` gives the internal, switching and leakage power of the instance. "
             f"The probe fails unless `report_activity_annotation` finds all "
             f"{2 * (len(CELL.inputs) + len(CELL.outputs))} pins of the netlist annotated from the VCD "
             f"and the output toggles in the VCD match the truth table.", "",
             f"In the ngspice route ngspice 45 simulates build/extracted/{CELL.name}.spice on one thread with "
             f"the characteriser's models, temperature and options (trtol 1 in place of 0.1) and a "
             f"{STEP_PS} ps maximum time step. Ideal sources drive the same vectors as ramps centred on the "
             f"instants at which the testbench changes them, and a capacitor of the same load is placed on "
             f"each output. The power is VDD times the mean current of the cell's own VDD source over the "
             f"same {window:g} ns window. The Liberty internal power is the supply's energy less the load's "
             f"charge times VDD, which OpenSTA's switching power returns as half of C V² per output toggle. "
             f"Its internal and switching power together therefore count the energy of that supply, and its "
             f"leakage power the standing current.", "",
             "## 2 Results", "",
             "The following table gives the activity of each sequence. An S crossing is a pass of S through "
             "half VDD in ngspice, and the dip is the largest excursion of an output from its rail in a "
             "cycle where the truth table holds it.", ""]

    head = ["Sequence", "Input edges", "Cycles moving 2 or 3 inputs", "S toggles, zero-delay",
            "S crossings, ngspice", "Largest S dip (mV)", "Largest CO dip (mV)"]
    rows = []
    for result in results:
        vectors = result.sequence.vectors
        held = {output: any(output_level(output, a) == output_level(output, b) for a, b in zip(vectors, vectors[1:]))
                for output in CELL.outputs}
        rows.append([result.sequence.label, sum(moved(a, b) for a, b in zip(vectors, vectors[1:])),
                     sum(moved(a, b) >= 2 for a, b in zip(vectors, vectors[1:])), result.toggles["S"],
                     result.swings["S"].crossings,
                     *(f"{result.swings[output].dip * 1000:.0f}" if held[output] else "never held"
                       for output in ("S", "CO"))])
    lines += [sizing.markdown(head, rows, left={0}), ""]

    lines += ["The following table gives the power of both routes and their ratio.", ""]
    head = ["Sequence", "Internal (uW)", "Switching (uW)", "Leakage (nW)", "Zero-delay total (uW)",
            "ngspice (uW)", "Zero-delay / ngspice", "Check"]
    rows = []
    for result in results:
        internal, switching, leakage, total = result.opensta
        rows.append([result.sequence.label, microwatts(internal), microwatts(switching), f"{leakage * 1e9:.3f}",
                     microwatts(total), microwatts(result.ngspice), f"{result.verdict.ratio:.3f}",
                     "pass" if result.verdict.agrees else "fail"])
    lines += [sizing.markdown(head, rows, left={0, 7}), "",
              f"On the glitch-free sequence the zero-delay power must lie within {TOLERANCE * 100:.0f} % of "
              f"the ngspice power either way. On the random sequence the ratio is reported, and the check is "
              f"only that the zero-delay power does not exceed the ngspice power by more than "
              f"{TOLERANCE * 100:.0f} %.", ""]

    clean = next(result for result in results if result.sequence.glitch_free)
    busy = next(result for result in results if not result.sequence.glitch_free)
    gap = busy.ngspice - busy.opensta[3]
    sentences = [f"On the glitch-free sequence the zero-delay power is {abs(clean.verdict.ratio - 1) * 100:.1f} % "
                 f"{'above' if clean.verdict.ratio > 1 else 'below'} the ngspice power, so the Liberty tables "
                 f"and OpenSTA's use of the VCD activity count the energy of each single-input edge once."]
    if gap > 0:
        sentences.append(f"On the random sequence ngspice draws {gap * 1e6:.2f} uW "
                         f"({gap / busy.ngspice * 100:.1f} % of its power) more than the zero-delay figure.")
    else:
        sentences.append(f"On the random sequence the zero-delay figure is {-gap * 1e6:.2f} uW above the "
                         f"ngspice power.")
    extra = {output: busy.swings[output].crossings - busy.toggles[output] for output in CELL.outputs}
    if any(extra.values()):
        sentences.append("The outputs pass half VDD more often than they toggle in the VCD ("
                         + ", ".join(f"{output} {count:+d}" for output, count in extra.items())
                         + "), and those glitches carry part of that gap.")
    else:
        sentences.append(f"No output glitch reaches half VDD, and S dips by at most "
                         f"{busy.swings['S'].dip * 1000:.0f} mV in a cycle where it holds. The gap is therefore "
                         f"not full output glitches but energy that inputs moving together draw beyond what the "
                         f"single-input arcs carry, in the partial swing of S and in the cell's internal nodes.")
    sentences.append("Zero-delay activity leaves that energy out of a block's power. The inputs here move at "
                     "one instant, so the gap does not bound the glitch energy of skewed arrivals in a block.")
    lines += ["## 3 Reading", "", " ".join(sentences), ""]
    return "\n".join(lines)


# ==============================================================================
# Main
# ==============================================================================


def main():
    parser = argparse.ArgumentParser(description="Zero-delay activity power of fa_mirror_x1 against ngspice.")
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--folder", type=Path, default=BUILD)
    args = parser.parse_args()

    start = time.monotonic()
    try:
        results = run(args.folder)
        corner = characterise.read_corner(LIMITS, CORNER)
    except (ProbeError, characterise.CharacteriseError) as problem:
        sys.exit(f"activity_power: {problem}")

    for result in results:
        print(f"{result.sequence.label:20}  zero-delay {result.opensta[3] * 1e6:8.3f} uW"
              f"  ngspice {result.ngspice * 1e6:8.3f} uW  ratio {result.verdict.ratio:.3f}"
              f"  {'pass' if result.verdict.agrees else 'fail'}")
    print(f"activity_power: {time.monotonic() - start:.0f} s")
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(results, corner))
    if not all(result.verdict.agrees for result in results):
        sys.exit(f"activity_power: a zero-delay power is outside the {TOLERANCE * 100:.0f} % tolerance")


if __name__ == "__main__":
    main()
