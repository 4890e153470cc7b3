# ------------------------------------------------------------------------------
# characterise.py  timing, power and capacitance tables from ngspice
# ------------------------------------------------------------------------------

import argparse
import json
import math
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from wadsum.bench import (DRIVER, LOAD, LOADS, RAMP_NS, BenchError, instance, kit_root, kit_subcircuits,
                          printed_values, run_ngspice, subcircuit_ports)
from wadsum.catalogue import CatalogueError, cell as find_cell

# ==============================================================================
# Grid, thresholds and simulator settings
# ==============================================================================

# The index_1 of sg13g2_stdcell's delay and power templates, and the index_2 of
# its x1 cells. The kit's x2 and x4 cells keep the first load and scale the
# rest by their drive; loads_pf() does the same.
SLEWS_NS      = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
UNIT_LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

LOWER     = 0.2
MIDDLE    = 0.5
UPPER     = 0.8

CAP_SLEW  = 1                # slew index of the capacitance runs
CAP_LOAD  = 0                # load index of the capacitance runs
LEAD_NS   = 0.05             # quiet time before the ramp
SETTLED   = 0.02             # share of VDD an output may sit off its rail at the end
STOP      = 0.005            # share of VDD off its rail at which a run ends
STEP_PS   = 25               # largest transient step, or 1/200 of a longer window
TOGETHER_WINDOW_NS = 2.0     # longest multi-input run, the time the matrix bench gives a transition

# trtol well under ngspice's default of 7 keeps enough points on each output
# edge for its 20 to 80 % time. With the default, light-load slews read up to
# 14 % long against a 1 ps step; at 0.5 they still stepped down by up to 0.7 %
# as input slew rose, at 0.1 by up to 0.2 % (doc/datasheet.rst, section 3).
OPTIONS   = "method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16 trtol=0.1"


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


def read_corner(limits, name):
    try:
        entries = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise CharacteriseError(f"cannot read corners from {limits}: {problem}") from problem
    for entry in entries:
        if entry.get("name") == name:
            try:
                return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
            except (KeyError, TypeError, ValueError) as problem:
                raise CharacteriseError(f"corner {name} in {limits} lacks {problem}") from problem
    raise CharacteriseError(f"{limits} has no corner {name}")


# ==============================================================================
# Arcs of a cell
# ==============================================================================


def side_states(cell, pin):
    """States of the other inputs, in ascending binary order."""
    others = [other for other in cell.inputs if other != pin]
    return [{other: (number >> (len(others) - 1 - place)) & 1 for place, other in enumerate(others)}
            for number in range(1 << len(others))]


def senses(cell, pin, side):
    """{output: positive_unate or negative_unate} of the outputs that pin switches in this state."""
    found = {}
    for output in cell.outputs:
        low, high = (cell.evaluate(output, side | {pin: level}) for level in (0, 1))
        if low != high:
            found[output] = "positive_unate" if high else "negative_unate"
    return found


def loads_pf(cell):
    """Load index of a cell: the x1 loads, all but the first scaled by its drive."""
    return (UNIT_LOADS_PF[0], *(round(load * cell.drive, 9) for load in UNIT_LOADS_PF[1:]))


@dataclass(frozen=True)
class Run:
    pin:    str
    side:   tuple
    slew:   int
    load:   int
    rising: bool

    @property
    def levels(self):
        return dict(self.side)

    def slew_ns(self, cell):
        return SLEWS_NS[self.slew]

    def load_pf(self, cell):
        return loads_pf(cell)[self.load]

    def ramp(self, cell):
        return ramp_ns(self.slew_ns(cell))

    def window(self, cell, corner):
        return window_ns(self.slew_ns(cell), self.load_pf(cell), corner)

    def start(self, cell):
        return self.levels | {self.pin: int(not self.rising)}

    def final(self, cell):
        return self.levels | {self.pin: int(self.rising)}


@dataclass(frozen=True)
class Together:
    """Two or more inputs moved at once from one state to another, in the matrix bench's drive.

    Each input is driven through DRIVER from an ideal RAMP_NS ramp, and each
    output loaded by LOADS inputs of LOAD."""
    before: tuple            # levels in the order of the cell's inputs
    after:  tuple

    def ramp(self, cell):
        return RAMP_NS

    def window(self, cell, corner):
        return TOGETHER_WINDOW_NS

    def start(self, cell):
        return dict(zip(cell.inputs, self.before))

    def final(self, cell):
        return dict(zip(cell.inputs, self.after))

    def moved(self, cell):
        return [pin for pin, old, new in zip(cell.inputs, self.before, self.after) if old != new]


def runs(cell):
    """One run per input edge, side state and grid point.

    Every edge starts from the operating point of the state before it, because
    floating stack nodes remember an earlier edge for tens of nanoseconds. A
    state in which the input switches no output is run at the capacitance point
    alone, since it has no arc.
    """
    return [Run(pin, tuple(side.items()), slew, load, rising)
            for pin in cell.inputs for side in side_states(cell, pin)
            for slew in range(len(SLEWS_NS)) for load in range(len(UNIT_LOADS_PF)) for rising in (True, False)
            if senses(cell, pin, side) or (slew, load) == (CAP_SLEW, CAP_LOAD)]


def together_runs(cell):
    """One run per ordered pair of states that differ in two or more inputs and switch an output.

    The Verilog model's multi-input paths are fitted to these delays."""
    states = [tuple(levels.values()) for levels in cell.vectors()]
    found = []
    for before in states:
        for after in states:
            run = Together(before, after)
            if len(run.moved(cell)) >= 2 and switched_outputs(cell, run):
                found.append(run)
    return found


def switched_outputs(cell, run):
    """{output: rising} of the outputs whose level differs between the run's start and final states."""
    start, final = run.start(cell), run.final(cell)
    return {output: bool(cell.evaluate(output, final)) for output in cell.outputs
            if cell.evaluate(output, start) != cell.evaluate(output, final)}


# ==============================================================================
# Stimulus
# ==============================================================================


def ramp_ns(slew_ns):
    """Full length of a straight ramp whose 20 to 80 % time is the slew."""
    return slew_ns / (UPPER - LOWER)


def window_ns(slew_ns, load_pf, corner):
    # The longest a run may last: wide enough for the slow corner at the
    # heaviest load. A run ends sooner, once its outputs are within STOP of
    # their rails (stop_line), and measure() fails on any output that has not
    # settled by the end of its waveform.
    scale = 1.6 if corner.process == "ss" else 1.0
    return ramp_ns(slew_ns) + scale * (0.5 + 30.0 * load_pf)


@dataclass(frozen=True)
class Schedule:
    middle: float            # 50 % crossing of the input, ns
    ramp:   float
    stop:   float            # end of the window, ns

    @property
    def ramp_end(self):
        return self.middle + self.ramp / 2


def schedule(run, cell, corner):
    ramp = run.ramp(cell)
    middle = LEAD_NS + ramp / 2
    return Schedule(middle, ramp, middle + run.window(cell, corner))


def max_step_ps(run, cell, corner):
    timing = schedule(run, cell, corner)
    return max(STEP_PS, 1000 * (timing.stop - timing.middle) / 200)


def stop_line(cell, run, corner):
    """ngspice breakpoint that ends a run once its ramp is over and every output is within STOP of its rail."""
    timing, final = schedule(run, cell, corner), run.final(cell)
    conditions = [f"when time > {timing.ramp_end * 1e-9:.9g}"]
    for output in cell.outputs:
        if cell.evaluate(output, final):
            conditions.append(f"when v({node(output)}) > {(1 - STOP) * corner.vdd:.6g}")
        else:
            conditions.append(f"when v({node(output)}) < {STOP * corner.vdd:.6g}")
    return "stop " + " ".join(conditions)


def pwl(points):
    return " ".join(f"{time * 1e-9:.9g} {volts:.6g}" for time, volts in points)


def input_points(cell, run, corner):
    """Every input that moves ramps at the same time; the others hold their level."""
    timing, vdd = schedule(run, cell, corner), corner.vdd
    half = timing.ramp / 2
    start, final = run.start(cell), run.final(cell)
    points = {}
    for pin in cell.inputs:
        before, after = start[pin] * vdd, final[pin] * vdd
        if before != after:
            points[pin] = [(0, before), (timing.middle - half, before), (timing.middle + half, after),
                           (timing.stop + 1, after)]
        else:
            points[pin] = [(0, before), (timing.stop + 1, before)]
    return points


# ==============================================================================
# Deck
# ==============================================================================


def node(port):
    return port.lower()


def probes(cell):
    return ([f"v({node(pin)})" for pin in (*cell.inputs, *cell.outputs)]
            + [f"i(v{node(pin)})" for pin in (*cell.inputs, "VDD")])


def run_lines(cell, corner, run, source, columns, waves):
    """Control lines of one transient run: input waves on the sources v<pin><source>, then the run."""
    timing, points = schedule(run, cell, corner), input_points(cell, run, corner)
    lines = [f"alter @v{node(pin)}{source}[pwl] = [ {pwl(points[pin])} ]" for pin in cell.inputs]
    # delete clears the save list with the breakpoint, so both are set for every run
    return lines + [f"save {' '.join(columns)}",
                    stop_line(cell, run, corner),
                    f"tran 1p {timing.stop:.9g}n 0 {max_step_ps(run, cell, corner):.6g}p",
                    f"wrdata {waves} {' '.join(columns)}",
                    "destroy all",
                    "delete all"]


def deck_header(title, corner, netlist, models):
    return [f"* {title}",
            f".lib {models} mos_{corner.process}",
            f".include {netlist}",
            f".temp {corner.temp:g}",
            f".option {OPTIONS}",
            ""]


def deck(cell, corner, netlist, models, batch):
    ports = " ".join(node(port) for port in cell.ports)
    first = input_points(cell, batch[0], corner)
    lines = [*deck_header(f"{cell.name} at {corner.name}", corner, netlist, models),
             f"vvdd vdd 0 {corner.vdd:g}",
             "vvss vss 0 0",
             *(f"v{node(pin)} {node(pin)} 0 pwl({pwl(first[pin])})" for pin in cell.inputs),
             f"xdut {ports} {cell.name}",
             *(f"cload_{node(output)} {node(output)} 0 1f" for output in cell.outputs),
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames"]

    # transient runs
    for index, run in enumerate(batch):
        lines += [f"alter cload_{node(output)} = {run.load_pf(cell) * 1e-12:.6g}" for output in cell.outputs]
        lines += run_lines(cell, corner, run, "", probes(cell), f"run{index}.txt")

    # leakage
    for index, levels in enumerate(cell.vectors()):
        lines += [f"alter @v{node(pin)}[pwl] = [ 0 {levels[pin] * corner.vdd:g} 1 {levels[pin] * corner.vdd:g} ]"
                  for pin in cell.inputs]
        lines += ["op", f"print {' '.join(f'i(v{node(port)})' for port in (*cell.inputs, 'VDD'))} > leak{index}.txt",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def together_probes(cell):
    return [f"v({node(pin)})" for pin in (*cell.inputs, *cell.outputs)]


def together_deck(cell, corner, netlist, models, batch):
    """Deck of the multi-input runs: the matrix bench's drivers and loads around the cell."""
    kit = kit_subcircuits([DRIVER, LOAD])
    driver_ports, load_ports = subcircuit_ports(kit, DRIVER), subcircuit_ports(kit, LOAD)
    first = input_points(cell, batch[0], corner)
    lines = [*deck_header(f"{cell.name} at {corner.name}, inputs moving together", corner, netlist, models),
             kit,
             "",
             f"vvdd vdd 0 {corner.vdd:g}",
             "vvss vss 0 0"]
    for pin in cell.inputs:
        lines += [f"v{node(pin)}_ramp {node(pin)}_ramp 0 pwl({pwl(first[pin])})",
                  instance(f"xbuf_{node(pin)}", DRIVER, driver_ports,
                           {"A": f"{node(pin)}_ramp", "X": node(pin), "VDD": "vdd", "VSS": "vss"})]
    lines.append(instance("xdut", cell.name, cell.ports,
                          {port: node(port) for port in cell.ports} | {"VDD": "vdd", "VSS": "vss"}))
    for output in cell.outputs:
        lines += [instance(f"xload_{node(output)}{number}", LOAD, load_ports,
                           {"A": node(output), "Y": f"{node(output)}_load{number}", "VDD": "vdd", "VSS": "vss"})
                  for number in range(1, LOADS + 1)]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, run in enumerate(batch):
        lines += run_lines(cell, corner, run, "_ramp", together_probes(cell), f"together{index}.txt")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ==============================================================================
# Waveforms and measurements
# ==============================================================================


def read_waves(path, columns, until_ns):
    """{column: [values]} of a wrdata file that reaches until_ns, with its time column as 'time'."""
    try:
        rows = Path(path).read_text().split("\n")
    except OSError as problem:
        raise CharacteriseError(f"no waveform {path}: {problem.strerror}") from problem
    header = rows[0].split() if rows else []
    if header[1:] != columns:
        raise CharacteriseError(f"{path}: columns {header[1:]} where {columns} were saved")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if not row.strip():
            continue
        try:
            values = [float(value) for value in row.split()]
        except ValueError as problem:
            raise CharacteriseError(f"{path} line {number}: {problem}") from problem
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise CharacteriseError(f"{path} line {number}: {len(values)} values where {len(header)} were expected")
        table.append(values)
    if len(table) < 2:
        raise CharacteriseError(f"{path}: no waveform")
    waves = dict(zip(["time", *columns], map(list, zip(*table))))
    if waves["time"][-1] < until_ns * 1e-9 * (1 - 1e-6):
        raise CharacteriseError(f"{path}: ends at {waves['time'][-1] * 1e9:.4g} ns, before {until_ns:.4g} ns")
    return waves


def crossings(times, values, level, rising, start, stop):
    """Times in [start, stop] at which values pass level in one direction."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            time = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            if start <= time <= stop:
                found.append(time)
    return found


def crossing(times, values, level, rising, start, stop, what):
    found = crossings(times, values, level, rising, start, stop)
    if len(found) != 1:
        edge = "rises" if rising else "falls"
        raise CharacteriseError(f"{what} {edge} through {level:.4g} V {len(found)} times "
                                f"between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return found[0]


def edge(times, values, vdd, rising, start, stop, what):
    """(50 % time, 20 to 80 % slew) of one edge."""
    lower, middle, upper = (crossing(times, values, share * vdd, rising, start, stop, what)
                            for share in (LOWER, MIDDLE, UPPER))
    return middle, abs(upper - lower)


def charge(times, amperes, start, stop):
    """Charge that a source delivers in [start, stop], less its standing current at start.

    At start the cell rests in the state before the edge, so the current there
    is leakage. The current at stop is not used: a run ends with its load
    still charging by up to STOP of the swing."""
    standing = interpolate(times, amperes, start)
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right > left:
            a = interpolate(times, amperes, left) - standing
            b = interpolate(times, amperes, right) - standing
            total += (a + b) / 2 * (right - left)
    return -total


def interpolate(times, values, time):
    if time <= times[0]:
        return values[0]
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def settled(cell, waves, levels, vdd, time, what):
    for output in cell.outputs:
        expected = cell.evaluate(output, levels) * vdd
        volts = interpolate(waves["time"], waves[f"v({node(output)})"], time)
        if abs(volts - expected) > SETTLED * vdd:
            raise CharacteriseError(f"{what}: {output} at {volts:.4g} V at {time * 1e9:.4g} ns, "
                                    f"{expected:.4g} V expected")


def measure(cell, run, corner, waves):
    """{'switched': {output: (rising, delay, slew)}, 'energy', 'charge'} of one edge, SI units."""
    timing, vdd, times = schedule(run, cell, corner), corner.vdd, waves["time"]
    load = loads_pf(cell)[run.load] * 1e-12
    start, end = (timing.middle - timing.ramp / 2) * 1e-9, times[-1]
    what = (f"{cell.name} {run.pin} {'rise' if run.rising else 'fall'} with {run.levels}, "
            f"slew {SLEWS_NS[run.slew]} ns, load {loads_pf(cell)[run.load]} pF")
    settled(cell, waves, run.levels | {run.pin: int(run.rising)}, vdd, end, what)
    reference, _ = edge(times, waves[f"v({node(run.pin)})"], vdd, run.rising, start, end, f"{what}: {run.pin}")

    switched, charged = {}, 0.0
    for output, sense in senses(cell, run.pin, run.levels).items():
        out_rising = run.rising == (sense == "positive_unate")
        middle, slew = edge(times, waves[f"v({node(output)})"], vdd, out_rising, start, end, f"{what}: {output}")
        switched[output] = (out_rising, middle - reference, slew)
        if out_rising:
            # the load's charge, by the swing the output has made when the run ends
            volts = waves[f"v({node(output)})"]
            charged += load * (interpolate(times, volts, end) - interpolate(times, volts, start))
    drawn = charge(times, waves["i(vvdd)"], start, end)
    return {"switched": switched,
            "energy":   (drawn - charged) * vdd,
            "charge":   abs(charge(times, waves[f"i(v{node(run.pin)})"], start, end))}


def measure_together(cell, run, corner, waves):
    """{output: (rising, delay)} of the outputs that a multi-input run switches, SI units.

    As in the matrix bench, a delay runs from the last moving input's 50 %
    crossing to the output's last 50 % crossing, so a glitch before the edge
    is passed over."""
    timing, vdd, times = schedule(run, cell, corner), corner.vdd, waves["time"]
    start, end = (timing.middle - timing.ramp / 2) * 1e-9, times[-1]
    before, after = ("".join(map(str, levels)) for levels in (run.before, run.after))
    what, final = f"{cell.name} {before} to {after} with the inputs moving together", run.final(cell)
    settled(cell, waves, final, vdd, end, what)
    reference = max(crossing(times, waves[f"v({node(pin)})"], vdd / 2, bool(final[pin]), start, end,
                             f"{what}: {pin}") for pin in run.moved(cell))

    switched = {}
    for output, rising in switched_outputs(cell, run).items():
        found = crossings(times, waves[f"v({node(output)})"], vdd / 2, rising, start, end)
        if not found:
            raise CharacteriseError(f"{what}: {output} never {'rises' if rising else 'falls'} through half VDD")
        switched[output] = (rising, found[-1] - reference)
    return switched


def read_leakage(path, cell, levels, vdd):
    """Power from all sources at one DC state, in watts."""
    currents = printed_values(path, CharacteriseError)
    volts = {pin: levels[pin] * vdd for pin in cell.inputs} | {"VDD": vdd}
    missing = [port for port in volts if f"i(v{node(port)})" not in currents]
    if missing:
        raise CharacteriseError(f"{path}: no current of {', '.join(missing)}")
    return sum(-volts[port] * currents[f"i(v{node(port)})"] for port in volts)


# ==============================================================================
# Tables
# ==============================================================================


def grid():
    return [[None] * len(UNIT_LOADS_PF) for _ in SLEWS_NS]


def when_text(side):
    return "&".join(name if level else f"!{name}" for name, level in side.items())


DRIVE_TEXT = (f"{DRIVER} from a {RAMP_NS:g} ns ramp into each input, {LOADS} {LOAD} inputs on each output; "
              "from the last input's 50 % crossing")


def multi_input_record(cell, together):
    """Delays of the transitions that move two or more inputs, per output edge, in ns."""
    switches = []
    for run, switched in together:
        for output, (rising, delay) in switched.items():
            switches.append({"before": "".join(map(str, run.before)), "after": "".join(map(str, run.after)),
                             "output": output, "edge": "rise" if rising else "fall",
                             "delay": round(delay * 1e9, 7)})
    order = {output: index for index, output in enumerate(cell.outputs)}
    switches.sort(key=lambda entry: (order[entry["output"]], entry["edge"], entry["before"], entry["after"]))
    return {"drive": DRIVE_TEXT, "switches": switches}


def tables(cell, corner, measured, leakage, multi_input):
    """The characterisation record, in Liberty units (ns, pF, pJ, pW)."""
    arcs, capacitance = {}, {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for run, event in measured:
        count = max(len(event["switched"]), 1)
        for output, (out_rising, delay, slew) in event["switched"].items():
            key = (output, run.pin, run.side)
            arc = arcs.setdefault(key, {"output": output, "related": run.pin, "when": dict(run.side),
                                        "sense": senses(cell, run.pin, run.levels)[output],
                                        **{name: grid() for name in ("cell_rise", "rise_transition", "cell_fall",
                                                                      "fall_transition", "rise_power", "fall_power")}})
            word = "rise" if out_rising else "fall"
            arc[f"cell_{word}"][run.slew][run.load] = round(delay * 1e9, 7)
            arc[f"{word}_transition"][run.slew][run.load] = round(slew * 1e9, 7)
            arc[f"{word}_power"][run.slew][run.load] = round(event["energy"] / count * 1e12, 9)
        if (run.slew, run.load) == (CAP_SLEW, CAP_LOAD):
            capacitance[run.pin]["rise" if run.rising else "fall"].append(event["charge"] / corner.vdd)

    for arc in arcs.values():
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power"):
            if any(value is None for row in arc[name] for value in row):
                raise CharacteriseError(f"{cell.name} {arc['related']} to {arc['output']} when {when_text(arc['when'])}: "
                                        f"{name} has points that were not simulated")
    for pin, edges in capacitance.items():
        if not edges["rise"] or not edges["fall"]:
            raise CharacteriseError(f"{cell.name} {pin}: no capacitance run")

    order = {(output, pin, tuple(side.items())): index
             for index, (output, pin, side) in enumerate((output, pin, side) for output in cell.outputs
                                                          for pin in cell.inputs for side in side_states(cell, pin))}
    return {
        "generator":   "wadsum.characterise",
        "cell":        cell.name,
        "footprint":   cell.footprint,
        "drive":       cell.drive,
        "corner":      {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "inputs":      list(cell.inputs),
        "outputs":     dict(cell.outputs),
        "slews":       list(SLEWS_NS),
        "loads":       list(loads_pf(cell)),
        "arcs":        [arcs[key] for key in sorted(arcs, key=order.get)],
        "capacitance": {pin: {edge: round(sum(values) / len(values) * 1e12, 9) for edge, values in edges.items()}
                        for pin, edges in capacitance.items()},
        "leakage":     [{"when": levels, "value": round(watts * 1e12, 6)} for levels, watts in leakage],
        "multi_input": multi_input,
    }


# ==============================================================================
# Simulation
# ==============================================================================


def kit_paths():
    kit = kit_root()
    models = kit / "libs.tech/ngspice/models/cornerMOSlv.lib"
    spiceinit = kit / "libs.tech/ngspice/.spiceinit"
    for path in (models, spiceinit):
        if not path.is_file():
            raise CharacteriseError(f"no {path}; set PDK_ROOT to the kit installation")
    return models, spiceinit


def simulate(cell, corner, netlist, folder):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"no extracted netlist {netlist}; run make extract")
    models, _ = kit_paths()
    shutil.rmtree(folder, ignore_errors=True)

    batch, moving = runs(cell), together_runs(cell)
    try:
        run_ngspice(deck(cell, corner, netlist, models, batch), folder, "deck")
        if moving:
            run_ngspice(together_deck(cell, corner, netlist, models, moving), folder, "together")
    except BenchError as problem:
        raise CharacteriseError(f"{cell.name} at {corner.name}: {problem}") from None

    # a run ends at its breakpoint or at the end of its window, never before its ramp is over
    measured = [(run, measure(cell, run, corner, read_waves(folder / f"run{index}.txt", probes(cell),
                                                             schedule(run, cell, corner).ramp_end)))
                for index, run in enumerate(batch)]
    together = [(run, measure_together(cell, run, corner, read_waves(folder / f"together{index}.txt",
                                                                      together_probes(cell),
                                                                      schedule(run, cell, corner).ramp_end)))
                for index, run in enumerate(moving)]
    leakage = [(levels, read_leakage(folder / f"leak{index}.txt", cell, levels, corner.vdd))
               for index, levels in enumerate(cell.vectors())]
    return tables(cell, corner, measured, leakage, multi_input_record(cell, together))


# ==============================================================================
# Main
# ==============================================================================


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise one extracted cell at one corner.")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--limits", type=Path, default=Path("signoff/wadsum.limits.toml"))
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--folder", type=Path, help="run folder (default build/char/CELL_CORNER)")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        cell = find_cell(args.cell)
        corner = read_corner(args.limits, args.corner)
        netlist = args.netlist or Path("build/extracted") / f"{cell.name}.spice"
        folder = args.folder or Path("build/char") / f"{cell.name}_{corner.name}"
        record = simulate(cell, corner, netlist, folder)
    except (CharacteriseError, CatalogueError) as problem:
        sys.exit(f"characterise: {problem}")

    record["netlist"] = str(netlist)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(record, indent=1) + "\n")
    print(f"characterise: {cell.name} at {corner.name}, {len(record['arcs'])} arcs written to {args.out}")


if __name__ == "__main__":
    main()
