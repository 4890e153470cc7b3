# ------------------------------------------------------------------------------
# matrix.py  transition-matrix bench of one cell
# ------------------------------------------------------------------------------

import argparse
import csv
import re
import subprocess
import sys
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from pathlib import Path

from wadsum.bench import (DRIVER, LOAD, LOADS, RAMP_NS, BenchError, instance, kit_subcircuits, run_ngspice,
                          setting, subcircuit_ports)
from wadsum.catalogue import CatalogueError, cell as find_cell
from wadsum.characterise import OPTIONS, CharacteriseError, crossings, interpolate, node, read_waves

# ==============================================================================
# Stimulus
# ==============================================================================

# The drive (DRIVER, RAMP_NS, LOAD, LOADS) is in wadsum.bench, shared with the
# characteriser's multi-input runs.
SETTLE_NS   = 2.0            # before the first transition
STEP_NS     = 2.0            # time given to each transition
MAX_STEP_PS = 10
SETTLED     = 0.1            # share of VDD an output may sit off its rail at the end of a step


@dataclass(frozen=True)
class Transition:
    index:  int
    before: tuple            # input levels, first input first
    after:  tuple

    @property
    def label(self):
        return "".join(map(str, self.before)), "".join(map(str, self.after))

    def moved(self, cell):
        return [pin for pin, old, new in zip(cell.inputs, self.before, self.after) if old != new]


def sequence(count):
    """Input vectors in an order that holds every ordered pair of distinct vectors once."""
    size = 1 << count
    unused = {vector: [other for other in range(size) if other != vector] for vector in range(size)}
    stack, circuit = [0], []
    while stack:
        if unused[stack[-1]]:
            stack.append(unused[stack[-1]].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def levels(vector, count):
    return tuple((vector >> (count - 1 - place)) & 1 for place in range(count))


def transitions(cell):
    count = len(cell.inputs)
    vectors = [levels(vector, count) for vector in sequence(count)]
    return [Transition(index, before, after) for index, (before, after) in enumerate(zip(vectors, vectors[1:]))]


def output_levels(cell, output, vector):
    return cell.evaluate(output, dict(zip(cell.inputs, vector)))


def switches(cell, output, transition):
    return output_levels(cell, output, transition.before) != output_levels(cell, output, transition.after)


def expected_switches(cell, steps):
    return {output: sum(switches(cell, output, step) for step in steps) for output in cell.outputs}


def start_ns(step):
    return SETTLE_NS + step.index * STEP_NS


def stop_ns(steps):
    return SETTLE_NS + len(steps) * STEP_NS


# ==============================================================================
# Deck
# ==============================================================================


def columns(cell, dut=True):
    if not dut:
        return [f"v({node(pin)})" for pin in cell.inputs] + ["i(vdrive)"]
    return [f"v({node(pin)})" for pin in (*cell.inputs, *cell.outputs)] + ["i(vdut)", "i(vdrive)"]


def ramps(cell, steps, vdd):
    points = {pin: [(0.0, level * vdd)] for pin, level in zip(cell.inputs, steps[0].before)}
    for step in steps:
        for pin, old, new in zip(cell.inputs, step.before, step.after):
            if old != new:
                points[pin] += [(start_ns(step), old * vdd), (start_ns(step) + RAMP_NS, new * vdd)]
    return {pin: " ".join(f"{time:.4f}n {volts:g}" for time, volts in line) for pin, line in points.items()}


def deck(cell, steps, vdd, header, netlist, title):
    """Without a netlist the deck holds the input drivers alone."""
    if netlist:
        cell_ports = subcircuit_ports(Path(netlist).read_text(), cell.name)
        if sorted(cell_ports) != sorted(cell.ports):
            raise BenchError(f"{netlist}: {cell.name} has ports {' '.join(cell_ports)}, "
                             f"not {' '.join(cell.ports)}")
    kit = kit_subcircuits([DRIVER, LOAD])
    driver_ports, load_ports = subcircuit_ports(kit, DRIVER), subcircuit_ports(kit, LOAD)

    lines = [title,
             f".include {Path(header).resolve()}",
             *([f".include {Path(netlist).resolve()}"] if netlist else []),
             f".option {OPTIONS}",
             "",
             "* kit cells of the fixture",
             kit,
             "",
             "* supplies",
             f"vdut   vdut   0 {vdd:g}",
             f"vdrive vdrive 0 {vdd:g}",
             f"vbench vbench 0 {vdd:g}",
             "",
             "* input ramps and buffers"]
    for pin, points in ramps(cell, steps, vdd).items():
        lines.append(f"v{node(pin)} {node(pin)}_ramp 0 pwl({points})")
        lines.append(instance(f"xbuf_{node(pin)}", DRIVER, driver_ports,
                              {"X": node(pin), "A": f"{node(pin)}_ramp", "VDD": "vdrive", "VSS": "0"}))

    if netlist:
        lines += dut_lines(cell, cell_ports, load_ports)

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(columns(cell, bool(netlist)))}",
              f"tran 1p {stop_ns(steps):.4f}n 0 {MAX_STEP_PS}p",
              f"wrdata waves.txt {' '.join(columns(cell, bool(netlist)))}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def dut_lines(cell, cell_ports, load_ports):
    lines = ["", "* cell under test",
             instance("xdut", cell.name, cell_ports,
                      {port: node(port) for port in cell.ports} | {"VDD": "vdut", "VSS": "0"}),
             "", "* output loads"]
    for output in cell.outputs:
        for number in range(1, LOADS + 1):
            lines.append(instance(f"xload_{node(output)}{number}", LOAD, load_ports,
                                  {"Y": f"{node(output)}_load{number}", "A": node(output),
                                   "VDD": "vbench", "VSS": "0"}))
    return lines


# ==============================================================================
# Measurement
# ==============================================================================


@dataclass(frozen=True)
class Switch:
    step:   Transition
    output: str
    rising: bool
    moved:  int
    delay:  float            # s, from the last input's 50 % crossing


def window(times, start, stop):
    """Index range of the samples around [start, stop]."""
    return max(bisect_left(times, start) - 1, 0), min(bisect_right(times, stop) + 1, len(times))


def passes(times, values, level, rising, start, stop):
    first, last = window(times, start, stop)
    return crossings(times[first:last], values[first:last], level, rising, start, stop)


def all_crossings(times, values, level, start, stop):
    found = [(time, True) for time in passes(times, values, level, True, start, stop)]
    found += [(time, False) for time in passes(times, values, level, False, start, stop)]
    return sorted(found)


def level_at(times, values, time):
    first, last = window(times, time, time)
    return interpolate(times[first:last], values[first:last], time)


def integral(times, values, start, stop):
    first, last = window(times, start, stop)
    points = [(start, level_at(times, values, start))]
    points += [(times[index], values[index]) for index in range(first, last) if start < times[index] < stop]
    points.append((stop, level_at(times, values, stop)))
    return sum((a[1] + b[1]) / 2 * (b[0] - a[0]) for a, b in zip(points, points[1:]))


def measure(cell, steps, waves, vdd):
    """Switches with their delays, crossing counts per output, and the cell's own power in W."""
    times, half = waves["time"], vdd / 2
    found, counts, inputs_at = [], {output: 0 for output in cell.outputs}, []
    for step in steps:
        start, stop = start_ns(step) * 1e-9, (start_ns(step) + STEP_NS) * 1e-9
        before, after = step.label
        what = f"{cell.name} {before} to {after}"

        last = None
        for pin in step.moved(cell):
            rising = bool(step.after[cell.inputs.index(pin)])
            times_found = passes(times, waves[f"v({node(pin)})"], half, rising, start, stop)
            if len(times_found) != 1:
                raise BenchError(f"{what}: input {pin} crosses half VDD {len(times_found)} times")
            last = times_found[0] if last is None else max(last, times_found[0])
        inputs_at.append(last)

        for output in cell.outputs:
            wave = waves[f"v({node(output)})"]
            edges = all_crossings(times, wave, half, start, stop)
            counts[output] += len(edges)
            expected = output_levels(cell, output, step.after)
            if switches(cell, output, step):
                if not edges or edges[-1][1] != bool(expected):
                    raise BenchError(f"{what}: {output} never crosses half VDD towards {expected}")
                found.append(Switch(step, output, bool(expected), len(step.moved(cell)), edges[-1][0] - last))
            volts = level_at(times, wave, stop)
            if abs(volts - expected * vdd) > SETTLED * vdd:
                raise BenchError(f"{what}: {output} at {volts:.3f} V at the end of the step, {expected * vdd:g} V expected")

    return found, counts, inputs_at, supply_power(waves, "i(vdut)", steps, vdd)


# ==============================================================================
# Verilog replay
# ==============================================================================

EVENT = re.compile(r"(\w+) ([01xz]) (\d+\.\d+)\Z")


def corner_define(verilog_text, corner):
    if re.search(rf"^`ifdef\s+{re.escape(corner)}\s*$", verilog_text, re.M):
        return [f"-D{corner}"]
    if re.search(rf"\({re.escape(corner)}, default\)", verilog_text):
        return []
    raise BenchError(f"the Verilog model has no branch for corner {corner}")


def testbench(cell, steps, inputs_at):
    """Every input that moves in a transition is applied at the last input's crossing."""
    pins = ", ".join(cell.inputs)
    lines = ["`timescale 1ns/10fs", "", "module matrix_tb;",
             f"  reg {pins};", f"  wire {', '.join(cell.outputs)};", "",
             f"  {cell.name} dut ({', '.join(f'.{port}({port})' for port in (*cell.outputs, *cell.inputs))});", ""]
    lines += [f'  always @({output}) $display("{output} %b %0.5f", {output}, $realtime);' for output in cell.outputs]
    lines += ["", "  initial begin"]
    lines += [f"    {pin} = 1'b{level};" for pin, level in zip(cell.inputs, steps[0].before)]
    now = 0
    for step, when in zip(steps, inputs_at):
        at = round(when * 1e14)                 # 10 fs
        lines.append(f"    #{(at - now) / 1e5:.5f};")
        lines += [f"    {pin} = 1'b{step.after[cell.inputs.index(pin)]};" for pin in step.moved(cell)]
        now = at
    lines += ["  end", "endmodule", ""]
    return "\n".join(lines)


def run_tool(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    (Path(folder) / log).write_text(result.stdout + result.stderr)
    if result.returncode:
        message = (result.stderr or result.stdout).strip().split("\n")[0]
        raise BenchError(f"{command[0]} exit {result.returncode}: {message}; see {Path(folder) / log}")
    return result.stdout


def read_events(text, cell):
    events = {output: [] for output in cell.outputs}
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip():
            continue
        match = EVENT.match(line.strip())
        if not match or match.group(1) not in events:
            raise BenchError(f"replay line {number} cannot be read: {line.strip()!r}")
        events[match.group(1)].append((float(match.group(3)) * 1e-9, match.group(2)))
    return events


def model_delays(cell, steps, inputs_at, events):
    """{(step index, output): delay in s} of the Verilog model for every switch."""
    delays = {}
    ends = inputs_at[1:] + [float("inf")]
    for output, changes in events.items():
        settled = [value for time, value in changes if time < inputs_at[0] - 1e-15]
        if not settled or settled[-1] != str(output_levels(cell, output, steps[0].before)):
            raise BenchError(f"the model's {output} is not {output_levels(cell, output, steps[0].before)} "
                             "before the first transition")
        for step, start, end in zip(steps, inputs_at, ends):
            inside = [(time, value) for time, value in changes if start - 1e-15 <= time < end - 1e-15]
            wanted = [(time, value) for time, value in inside
                      if value == str(output_levels(cell, output, step.after))]
            before, after = step.label
            if switches(cell, output, step):
                if len(inside) != 1 or len(wanted) != 1:
                    raise BenchError(f"the model's {output} changes {len(inside)} times on {before} to {after}, "
                                     "once expected")
                delays[(step.index, output)] = wanted[0][0] - start
            elif inside:
                raise BenchError(f"the model's {output} changes on {before} to {after}, where it must hold")
    return delays


def replay(cell, steps, inputs_at, verilog, corner, folder):
    verilog = Path(verilog).resolve()
    try:
        defines = corner_define(verilog.read_text(), corner)
    except OSError as problem:
        raise BenchError(f"cannot read the Verilog model {verilog}: {problem.strerror}") from None
    (Path(folder) / "replay_tb.v").write_text(testbench(cell, steps, inputs_at))
    run_tool(["iverilog", "-gspecify", *defines, "-o", "replay.vvp", str(verilog), "replay_tb.v"],
             folder, "iverilog.log")
    output = run_tool(["vvp", "-n", "replay.vvp"], folder, "vvp.log")
    return model_delays(cell, steps, inputs_at, read_events(output, cell))


# ==============================================================================
# Figures
# ==============================================================================


def spread(values):
    if not values:
        raise BenchError("no switch to take a delay from")
    return min(values), sum(values) / len(values), max(values)


def agreement(found, model):
    """Least, average and worst of the cell and of the model, and the model's errors in percent."""
    cell_figures = spread([switch.delay for switch in found])
    model_figures = spread([model[(switch.step.index, switch.output)] for switch in found])
    errors = tuple(abs(100 * (modelled / measured - 1)) for modelled, measured in zip(model_figures, cell_figures))
    return cell_figures, model_figures, errors


def figures(cell, steps, found, counts, power, model=None):
    expected = expected_switches(cell, steps)
    lines = []
    for output in cell.outputs:
        lines += [(f"{node(output)}_switches", counts[output], "d"),
                  (f"{node(output)}_expected_switches", expected[output], "d")]
    least, average, worst = spread([switch.delay for switch in found])
    lines += [("least_ps", least * 1e12, ".2f"), ("average_ps", average * 1e12, ".2f"),
              ("worst_ps", worst * 1e12, ".2f"), ("power_uw", power * 1e6, ".4f"),
              ("pdp_aj", power * average * 1e18, ".4f")]
    if model is not None:
        single = [switch for switch in found if switch.moved == 1]
        for prefix, chosen in (("", found), ("single_", single)):
            measured, modelled, errors = agreement(chosen, model)
            for word, cell_value, model_value, error in zip(("least", "average", "worst"), measured, modelled, errors):
                if prefix:
                    lines.append((f"{prefix}{word}_ps", cell_value * 1e12, ".2f"))
                lines += [(f"{prefix}model_{word}_ps", model_value * 1e12, ".2f"),
                          (f"{prefix}{word}_error_pct", error, ".2f")]
    return lines


def write_table(path, cell, found, model):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["before", "after", "moved", "output", "edge", "delay_ps", "model_ps"])
        for switch in found:
            modelled = model.get((switch.step.index, switch.output)) if model else None
            writer.writerow([*switch.step.label, switch.moved, switch.output, "rise" if switch.rising else "fall",
                             f"{switch.delay * 1e12:.2f}", "" if modelled is None else f"{modelled * 1e12:.2f}"])


def read_table(path):
    """Rows of a matrix.csv written with the model's delays."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as problem:
        raise BenchError(f"cannot read {path}: {problem.strerror}") from None
    if not rows:
        raise BenchError(f"{path} holds no switch")
    for number, row in enumerate(rows, start=2):
        try:
            row["moved"], row["delay_ps"], row["model_ps"] = (int(row["moved"]), float(row["delay_ps"]),
                                                              float(row["model_ps"]))
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{path} line {number} has no readable delay and model delay") from None
        if row["delay_ps"] <= 0:
            raise BenchError(f"{path} line {number}: delay of {row['delay_ps']} ps")
    return rows


def transition_errors(rows, single=True):
    """{(output, edge): [(error %, before, after)]}, largest error first.

    Over the single-input transitions, or with single false over those that
    move two or more inputs."""
    found = {}
    for row in rows:
        if (row["moved"] == 1) == single:
            error = abs(100 * (row["model_ps"] / row["delay_ps"] - 1))
            found.setdefault((row["output"], row["edge"]), []).append((error, row["before"], row["after"]))
    return {key: sorted(values, reverse=True) for key, values in found.items()}


def transition_misses(rows, limit_pct, single=True):
    """(output, edge, error %, before, after) of the worst transition of each output edge above the limit."""
    return [(output, edge, *worst[0]) for (output, edge), worst in transition_errors(rows, single).items()
            if worst[0][0] > limit_pct]


# ==============================================================================
# Run
# ==============================================================================


def read(path, cell, steps, dut=True):
    try:
        return read_waves(path, columns(cell, dut), stop_ns(steps))
    except CharacteriseError as problem:
        raise BenchError(str(problem)) from None


def supply_power(waves, source, steps, vdd):
    first, end = SETTLE_NS * 1e-9, stop_ns(steps) * 1e-9
    return -integral(waves["time"], waves[source], first, end) * vdd / (end - first)


@dataclass(frozen=True)
class Outcome:
    steps:  list
    found:  list             # switches with their delays
    counts: dict             # half-VDD crossings per output
    power:  float            # cell's own supply, W
    drive:  float            # input buffers' supply, W
    model:  dict             # replayed delays, or None


def run(cell, corner, vdd, header, netlist, folder, verilog=None):
    """Simulate the cell in the fixture, then replay its model where one is given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(netlist).is_file():
        raise BenchError(f"no netlist {netlist}")
    steps = transitions(cell)
    (folder / "waves.txt").unlink(missing_ok=True)
    run_ngspice(deck(cell, steps, vdd, header, netlist, f"* transition matrix of {cell.name} at {corner}"),
                folder, "matrix")
    waves = read(folder / "waves.txt", cell, steps)
    found, counts, inputs_at, power = measure(cell, steps, waves, vdd)
    model = replay(cell, steps, inputs_at, verilog, corner, folder) if verilog else None
    write_table(folder / "matrix.csv", cell, found, model)
    return Outcome(steps, found, counts, power, supply_power(waves, "i(vdrive)", steps, vdd), model)


def fixture_power(cell, corner, vdd, header, folder):
    """Power of the input buffers driving no cell, through the same transitions."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    steps = transitions(cell)
    (folder / "waves.txt").unlink(missing_ok=True)
    run_ngspice(deck(cell, steps, vdd, header, None, f"* input drivers of {cell.name} alone at {corner}"),
                folder, "fixture")
    return supply_power(read(folder / "waves.txt", cell, steps, dut=False), "i(vdrive)", steps, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transition matrix of one extracted cell, under signoff.")
    parser.add_argument("cell")
    parser.add_argument("--verilog", type=Path, default=Path("build/verilog/wadsum.v"))
    args = parser.parse_args(argv)

    try:
        cell = find_cell(args.cell)
        where = setting()
        outcome = run(cell, where.corner, where.vdd, where.header, where.netlist, where.folder, args.verilog)
        lines = figures(cell, outcome.steps, outcome.found, outcome.counts, outcome.power, outcome.model)
    except (BenchError, CatalogueError) as problem:
        sys.exit(f"matrix: {problem}")

    print(f"matrix of {cell.name} at {where.corner}: {len(outcome.steps)} transitions, "
          f"{len(outcome.found)} output switches")
    for name, value, form in lines:
        print(f"{name} = {value:{form}}")


if __name__ == "__main__":
    main()
