# ------------------------------------------------------------------------------
# verilog.py  timed Verilog models from the Liberty corners
# ------------------------------------------------------------------------------

import argparse
import itertools
import math
import re
import sys
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, parse_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import EscapedString

from wadsum.files import replace_text
from wadsum.liberty import sdf_condition

GENERATOR = "wadsum.verilog"

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*\Z")
FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(\S))")
WHEN_LITERAL = re.compile(r"\s*(!?)\s*([A-Za-z_]\w*)\s*\Z")

# User-defined attributes that wadsum.liberty declares with define(): the
# delays of transitions that move two or more inputs at once, per output edge,
# and the drive they were measured in.
MULTI_PINS  = "wadsum_multi_input_pins"
MULTI_DRIVE = "wadsum_multi_input_drive"
MULTI_EDGES = {"rise": "wadsum_multi_input_rise", "fall": "wadsum_multi_input_fall"}
MULTI_ENTRY = re.compile(r"([01]+)>([01]+) (\S+)\Z")

FIT_PASSES = 50              # coordinate-descent passes over the keys of one output


class VerilogError(Exception):
    pass


@dataclass
class TimingPath:
    output:    str
    related:   str
    condition: str           # sdf_cond text, None for ifnone
    rise:      float
    fall:      float
    state:     dict = None   # levels of the other inputs that the condition names


@dataclass
class MultiSwitch:
    """One transition that moves two or more inputs, from the Liberty attribute."""
    output: str
    rising: bool
    before: tuple            # levels in the order of the model's inputs
    after:  tuple
    delay:  float            # ns


@dataclass
class EdgePath:
    """Edge-sensitive conditional path of one input into a state where it alone cannot switch the output."""
    output:  str
    related: str
    state:   tuple           # ((name, level), ...) of the other inputs
    rising:  bool            # edge of the related input
    sense:   str             # '+' or '-'
    delay:   float           # ns, one edge of the output only
    uses:    list = field(default_factory=list)    # the MultiSwitch entries that enable it


@dataclass
class Model:
    name:      str
    outputs:   list
    inputs:    list
    functions: dict
    paths:     list
    multi:     list = field(default_factory=list)  # MultiSwitch
    edges:     list = field(default_factory=list)  # EdgePath, fitted
    drive:     str = ""                            # of the multi-input delays


# ==============================================================================
# Reading Liberty
# ==============================================================================

def plain(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def detail(error):
    if isinstance(error, UnexpectedToken) and len(error.args) == 2:
        expected, found = error.args
        return f"expected {expected}, found {'end of file' if found is None else repr(found)}"
    if isinstance(error, UnexpectedEndOfFile):
        return "unexpected end of file"
    return " ".join(str(error).split()) or type(error).__name__


def group_name(group, where):
    if not group.args:
        raise VerilogError(f"{where}: {group.group_name} group without a name")
    return plain(group.args[0])


def array(group, key, where):
    # liberty-parser converts on access, so a garbled number surfaces only here.
    try:
        values = group.get_array(key)
    except (ValueError, TypeError, AttributeError) as error:
        raise VerilogError(f"{where}: {key} is not a table of numbers ({detail(error)})")
    if values.ndim != 2:
        raise VerilogError(f"{where}: {key} is not a 2-D table")
    return values


def attribute(group, key, where):
    # liberty-parser asserts on a repeated attribute; report it as a library fault instead.
    values = group.get_attributes(key)
    if len(values) > 1:
        raise VerilogError(f"{where}: {key} given {len(values)} times")
    return plain(values[0]) if values else None


def read_library(path):
    where = str(path)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise VerilogError(f"{where}: no such Liberty file")
    except (OSError, UnicodeDecodeError) as error:
        raise VerilogError(f"{where}: cannot read: {getattr(error, 'strerror', None) or error}")

    # liberty-parser raises assorted exception types on bad input, so catch them all
    # here; it counts lines from zero.
    try:
        library = parse_liberty(text)
    except ExceptionWithLineNum as error:
        raise VerilogError(f"{where}: line {error.line_num + 1}: not a readable Liberty library: {detail(error.e)}")
    except Exception as error:
        raise VerilogError(f"{where}: not a readable Liberty library: {detail(error)}")
    if library.group_name != "library":
        raise VerilogError(f"{where}: top group is {library.group_name}, not library")
    return library


def corner_name(library, where):
    name = attribute(library, "default_operating_conditions", where)
    if name is None:
        conditions = library.get_groups("operating_conditions")
        if len(conditions) != 1:
            raise VerilogError(f"{where}: no default_operating_conditions and "
                               f"{len(conditions)} operating_conditions groups")
        name = group_name(conditions[0], where)
    if not IDENTIFIER.match(name):
        raise VerilogError(f"{where}: corner {name} is not a Verilog macro name")
    return name


# ==============================================================================
# Table interpolation
# ==============================================================================

def axis_values(table, template, key, where):
    for group in (table, template):
        if group is not None and key in group:
            return array(group, key, where).ravel().tolist()
    raise VerilogError(f"{where}: no {key}")


def oriented(table, templates, where):
    """Slew index, load index and values[slew][load] of a delay table."""
    name = group_name(table, where)
    template = templates.get(name)
    if template is None:
        raise VerilogError(f"{where}: template {name} is not defined")
    variables = (attribute(template, "variable_1", where), attribute(template, "variable_2", where))
    first = axis_values(table, template, "index_1", where)
    second = axis_values(table, template, "index_2", where)
    for key, index in (("index_1", first), ("index_2", second)):
        if any(b <= a for a, b in zip(index, index[1:])):
            raise VerilogError(f"{where}: {key} is not strictly increasing")
    values = array(table, "values", where)
    if values.shape != (len(first), len(second)):
        raise VerilogError(f"{where}: values are {values.shape[0]} x {values.shape[1]}, "
                           f"index is {len(first)} x {len(second)}")

    if variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES:
        return first, second, values.tolist()
    if variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
        return second, first, values.T.tolist()
    raise VerilogError(f"{where}: template {name} is over {' x '.join(map(str, variables))}")


def segment(index, value, label, where):
    if not index[0] <= value <= index[-1]:
        raise VerilogError(f"{where}: {label} {value:g} is outside the table ({index[0]:g} to {index[-1]:g})")
    if len(index) == 1:
        return 0, 0, 0.0
    upper = min(bisect_right(index, value), len(index) - 1)
    lower = upper - 1
    return lower, upper, (value - index[lower]) / (index[upper] - index[lower])


def interpolate(slews, loads, values, slew, load, where="table"):
    """Bilinear value of values[slew][load] at (slew, load)."""
    i0, i1, u = segment(slews, slew, "slew", where)
    j0, j1, v = segment(loads, load, "load", where)
    low = values[i0][j0] * (1 - v) + values[i0][j1] * v
    high = values[i1][j0] * (1 - v) + values[i1][j1] * v
    return low * (1 - u) + high * u


# ==============================================================================
# Cell models
# ==============================================================================

def verilog_function(function, inputs, where):
    parts = []
    operand = False
    for name, constant, symbol in FUNCTION_TOKEN.findall(function):
        if name or constant:
            if operand:
                raise VerilogError(f"{where}: function {function} uses implicit AND, which is not translated")
            if name and name not in inputs:
                raise VerilogError(f"{where}: function {function} names {name}, not an input")
            parts.append(name or f"1'b{constant}")
            operand = True
        elif symbol == "(":
            if operand:
                raise VerilogError(f"{where}: function {function} uses implicit AND, which is not translated")
            parts.append(symbol)
        elif symbol == ")":
            parts.append(symbol)
            operand = True
        elif symbol in "!&*|+^":
            parts.append({"!": "~", "*": "&", "+": "|"}.get(symbol, symbol))
            operand = False
        else:
            raise VerilogError(f"{where}: function {function} has unknown symbol {symbol!r}")
    return "".join(parts)


def when_state(when, related, inputs, where):
    """{name: level} of a when that is a conjunction of the other inputs' levels."""
    state = {}
    for part in when.split("&"):
        match = WHEN_LITERAL.match(part)
        if match is None:
            raise VerilogError(f"{where}: when {when} is not a conjunction of input levels")
        name = match.group(2)
        if name not in inputs or name == related or name in state:
            raise VerilogError(f"{where}: when {when} names {name}, which is not another input once")
        state[name] = 0 if match.group(1) else 1
    return state


def cell_model(cell, templates, slew, load, where):
    pins = cell.get_groups("pin")
    directions = {}
    for pin in pins:
        name = group_name(pin, where)
        if not IDENTIFIER.match(name):
            raise VerilogError(f"{where}: pin {name} is not a Verilog name")
        directions[name] = attribute(pin, "direction", f"{where}: pin {name}")
        if directions[name] not in ("input", "output"):
            raise VerilogError(f"{where}: pin {name} has direction {directions[name]}")
    inputs = [name for name, direction in directions.items() if direction == "input"]
    outputs = [name for name, direction in directions.items() if direction == "output"]

    functions, paths = {}, []
    for pin in pins:
        output = group_name(pin, where)
        if directions[output] != "output":
            continue
        function = attribute(pin, "function", f"{where}: pin {output}")
        if function is None:
            raise VerilogError(f"{where}: output {output} has no function")
        functions[output] = verilog_function(function, inputs, f"{where}: pin {output}")

        for timing in pin.get_groups("timing"):
            related = attribute(timing, "related_pin", f"{where}: pin {output}")
            if not related:
                raise VerilogError(f"{where}: pin {output}: timing group with no related_pin")
            at = f"{where}: timing {related} -> {output}"
            kind = attribute(timing, "timing_type", at) or "combinational"
            if kind != "combinational":
                raise VerilogError(f"{at}: timing_type {kind} is not modelled")
            when = attribute(timing, "when", at)
            condition = attribute(timing, "sdf_cond", at) if when is not None else None
            if when is not None:
                at += f" when {when}"
                if condition is None:
                    raise VerilogError(f"{at}: no sdf_cond")

            delays = []
            for name in ("cell_rise", "cell_fall"):
                tables = timing.get_groups(name)
                if len(tables) != 1:
                    raise VerilogError(f"{at}: {len(tables)} {name} tables, expected one")
                slews, loads, values = oriented(tables[0], templates, f"{at}: {name}")
                delay = interpolate(slews, loads, values, slew, load, f"{at}: {name}")
                if delay < 0:
                    raise VerilogError(f"{at}: {name} is negative ({delay:g} ns) at the stated point")
                delays.append(delay)

            for pin_name in related.split():
                if pin_name not in inputs:
                    raise VerilogError(f"{at}: related pin {pin_name} is not an input")
                state = when_state(when, pin_name, inputs, at) if when is not None else None
                if state is not None:
                    named = [name for name in inputs if name in state]
                    if condition != sdf_condition(named, [state[name] for name in named]):
                        raise VerilogError(f"{at}: sdf_cond {condition} does not state the same levels")
                paths.append(TimingPath(output, pin_name, condition, *delays, state))

    model = Model(group_name(cell, where), outputs, inputs, functions, paths)
    model.drive = attribute(cell, MULTI_DRIVE, where)
    if not model.drive:
        raise VerilogError(f"{where}: no {MULTI_DRIVE}; the Liberty file carries no multi-input delays")
    model.multi = multi_switches(cell, pins, model, where)
    model.edges = fit_edges(model, where)
    return model


# ==============================================================================
# Multi-input delays
# ==============================================================================

def level(model, output, levels):
    """Value of an output's Verilog expression at 0/1 input levels.

    Python ranks ~, &, ^ and | as Verilog does, and the low bit of its
    two's-complement integers is the Verilog bit."""
    names = {name: f"_{index}" for index, name in enumerate(model.inputs)}
    text = re.sub(r"1'b([01])", r"\1", model.functions[output])
    text = re.sub(r"[A-Za-z_]\w*", lambda match: names[match.group(0)], text)
    return eval(text, {"__builtins__": {}}, {names[name]: int(levels[name]) for name in model.inputs}) & 1


def unateness(model, output, pin):
    """'+' or '-' where the output follows or opposes pin in every state, None otherwise."""
    others = [name for name in model.inputs if name != pin]
    senses = set()
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        low, high = level(model, output, state | {pin: 0}), level(model, output, state | {pin: 1})
        if low != high:
            senses.add("+" if high else "-")
    return senses.pop() if len(senses) == 1 else None


def multi_switches(cell, pins, model, where):
    """The MultiSwitch entries of a Liberty cell, checked against its function."""
    order = attribute(cell, MULTI_PINS, where)
    if order is None:
        raise VerilogError(f"{where}: no {MULTI_PINS}; the Liberty file carries no multi-input delays")
    order = order.split()
    if sorted(order) != sorted(model.inputs) or len(set(order)) != len(order):
        raise VerilogError(f"{where}: {MULTI_PINS} {' '.join(order)} are not the inputs {' '.join(model.inputs)}")

    found, seen = [], set()
    for pin in pins:
        output = group_name(pin, where)
        if output not in model.outputs:
            continue
        for edge, key in MULTI_EDGES.items():
            at = f"{where}: pin {output}: {key}"
            text = attribute(pin, key, f"{where}: pin {output}")
            if text is None:
                raise VerilogError(f"{at} is missing")
            for entry in filter(None, (part.strip() for part in text.split(","))):
                found.append(multi_entry(entry, order, model, output, edge == "rise", at))
                label = (output, found[-1].before, found[-1].after)
                if label in seen:
                    raise VerilogError(f"{at}: {entry} is given twice")
                seen.add(label)

    # every change of two or more inputs that switches an output must be listed
    states = list(itertools.product((0, 1), repeat=len(model.inputs)))
    for output in model.outputs:
        for before, after in itertools.product(states, states):
            moved = sum(old != new for old, new in zip(before, after))
            levels = [level(model, output, dict(zip(model.inputs, state))) for state in (before, after)]
            if moved >= 2 and levels[0] != levels[1] and (output, before, after) not in seen:
                vectors = ["".join(str(dict(zip(model.inputs, state))[name]) for name in order)
                           for state in (before, after)]
                raise VerilogError(f"{where}: pin {output} has no multi-input delay for {vectors[0]} to {vectors[1]} "
                                   f"({' '.join(order)})")
    return found


def multi_entry(entry, order, model, output, rising, where):
    match = MULTI_ENTRY.match(entry)
    if match is None:
        raise VerilogError(f"{where}: entry {entry!r} is not BEFORE>AFTER DELAY")
    before, after, delay = match.groups()
    if len(before) != len(order) or len(after) != len(order):
        raise VerilogError(f"{where}: entry {entry!r} does not give a level to each of {' '.join(order)}")
    try:
        delay = float(delay)
    except ValueError:
        raise VerilogError(f"{where}: entry {entry!r} has no number for its delay") from None
    if not (math.isfinite(delay) and delay > 0):
        raise VerilogError(f"{where}: entry {entry!r} has a delay that is not positive")
    start = {name: int(bit) for name, bit in zip(order, before)}
    final = {name: int(bit) for name, bit in zip(order, after)}
    if sum(start[name] != final[name] for name in order) < 2:
        raise VerilogError(f"{where}: entry {entry!r} moves fewer than two inputs")
    if level(model, output, start) != int(not rising) or level(model, output, final) != int(rising):
        raise VerilogError(f"{where}: {output} does not {'rise' if rising else 'fall'} on {before} to {after}")
    return MultiSwitch(output, rising, tuple(start[name] for name in model.inputs),
                       tuple(final[name] for name in model.inputs), delay)


def matches(state, levels):
    return all(levels[name] == value for name, value in dict(state).items())


def simulated_delay(model, output, before, after, edges):
    """Delay that Icarus 13 gives the output when every moving input changes at one instant.

    Among the paths of the moving inputs, Icarus takes the shortest of those
    whose condition holds in the final state (an edge path also needs its
    edge); ifnone paths count only where none holds. The outputs are assigned
    one #0 step after the inputs, so the conditions read the final state."""
    final = dict(zip(model.inputs, after))
    rising = bool(level(model, output, final))
    moving = [name for name, old, new in zip(model.inputs, before, after) if old != new]
    found = [path.rise if rising else path.fall for path in model.paths
             if path.output == output and path.related in moving and path.state is not None
             and matches(path.state, final)]
    found += [edge.delay for edge in edges if edge.output == output and edge.related in moving
              and matches(edge.state, final) and edge.rising == bool(final[edge.related])]
    if not found:
        found = [path.rise if rising else path.fall for path in model.paths
                 if path.output == output and path.related in moving and path.state is None]
    if not found:
        raise VerilogError(f"{model.name}: no path of {' '.join(moving)} reaches {output}")
    return min(found)


def edge_keys(model):
    """EdgePath per input and final state that some multi-input switch can use, delay not yet set.

    A path is written for an input only in a final state of the other inputs
    in which it alone cannot switch the output, so it never fires on a
    single-input change; its edge moves the output in the input's sense, so an
    input that moves against the output does not enable it."""
    keys = {}
    for switch in model.multi:
        final = dict(zip(model.inputs, switch.after))
        for pin, old, new in zip(model.inputs, switch.before, switch.after):
            if old == new:
                continue
            if level(model, switch.output, final | {pin: 1 - new}) != level(model, switch.output, final):
                continue
            sense = unateness(model, switch.output, pin)
            if sense is None or (bool(new) == switch.rising) != (sense == "+"):
                continue
            state = tuple((name, final[name]) for name in model.inputs if name != pin)
            key = (switch.output, pin, state, bool(new))
            keys.setdefault(key, EdgePath(switch.output, pin, state, bool(new), sense, None)).uses.append(switch)
    order = {name: index for index, name in enumerate(model.outputs + model.inputs)}
    return sorted(keys.values(), key=lambda edge: (order[edge.output], order[edge.related], edge.state, edge.rising))


def fit_cost(model, output, switches, edges):
    return sum((simulated_delay(model, output, switch.before, switch.after, edges) / switch.delay - 1) ** 2
               for switch in switches)


def fit_edges(model, where):
    """Delays of the edge paths, each one of its own switches' delays, by least squared relative error.

    Coordinate descent over each path's candidates; a change is taken only
    where it lowers the cost, so the passes end."""
    edges = edge_keys(model)
    for output in model.outputs:
        switches = [switch for switch in model.multi if switch.output == output]
        mine = [edge for edge in edges if edge.output == output]
        for edge in mine:
            candidates = sorted({switch.delay for switch in edge.uses})
            edge.delay = candidates[(len(candidates) - 1) // 2]
        for _ in range(FIT_PASSES):
            changed = False
            for edge in mine:
                start = kept = edge.delay
                best = fit_cost(model, output, switches, edges)
                for candidate in sorted({switch.delay for switch in edge.uses}):
                    edge.delay = candidate
                    cost = fit_cost(model, output, switches, edges)
                    if cost < best * (1 - 1e-12):
                        kept, best = candidate, cost
                edge.delay = kept
                changed |= kept != start
            if not changed:
                break
        else:
            raise VerilogError(f"{where}: the fit of {output}'s multi-input paths did not settle "
                               f"in {FIT_PASSES} passes")
    return edges


def read_corner(path, slew, load):
    library = read_library(path)
    where = str(path)
    corner = corner_name(library, where)
    templates = {group_name(group, where): group for group in library.get_groups("lu_table_template")}
    models = {}
    for cell in library.get_groups("cell"):
        name = group_name(cell, where)
        if not IDENTIFIER.match(name):
            raise VerilogError(f"{where}: cell {name} is not a Verilog name")
        if name in models:
            raise VerilogError(f"{where}: cell {name} defined twice")
        models[name] = cell_model(cell, templates, slew, load, f"{where}: cell {name}")
    if not models:
        raise VerilogError(f"{where}: no cells")
    return corner, models


def check_corners(corners, paths):
    (_, first), first_path = corners[0], paths[0]
    seen = {}
    for (name, models), path in zip(corners, paths):
        if name in seen:
            raise VerilogError(f"{path}: corner {name} is also {seen[name]}")
        seen[name] = path
        for cell in first:
            if cell not in models:
                raise VerilogError(f"cell {cell} is in {first_path} but not in {path}")
        for cell in models:
            if cell not in first:
                raise VerilogError(f"cell {cell} is in {path} but not in {first_path}")
        for cell, model in models.items():
            other = first[cell]
            if (model.outputs, model.inputs, model.functions) != (other.outputs, other.inputs, other.functions):
                raise VerilogError(f"cell {cell}: pins or functions differ between {first_path} and {path}")


# ==============================================================================
# Verilog text
# ==============================================================================

def delay_text(value):
    return f"{value:.6g}"


def path_lines(model):
    lines = []
    for path in model.paths:
        arc = f"({path.related} => {path.output}) = ({delay_text(path.rise)}, {delay_text(path.fall)});"
        lines.append(f"    if ({path.condition}) {arc}" if path.condition else f"    ifnone {arc}")
    for edge in model.edges:
        word = "posedge" if edge.rising else "negedge"
        names, levels = zip(*edge.state)
        lines.append(f"    if ({sdf_condition(names, levels)}) ({word} {edge.related} => "
                     f"({edge.output} {edge.sense}: {edge.related})) = {delay_text(edge.delay)};")
    return lines


def module_lines(cell, corners):
    model = corners[0][1][cell]
    ports = model.outputs + model.inputs
    values = [f"{output}_value" for output in model.outputs]
    assignments = [f"    {value} = {model.functions[output]};" for output, value in zip(model.outputs, values)]
    lines = [
        "`celldefine",
        f"module {cell} ({', '.join(ports)});",
        f"  output {', '.join(model.outputs)};",
        f"  input {', '.join(model.inputs)};",
        f"  reg {', '.join(values)};",
        "",
        *(f"  assign {output} = {value};" for output, value in zip(model.outputs, values)),
        f"  always @({' or '.join(model.inputs)}) #0 begin",
        *assignments,
        "  end",
        # Inputs set before the always block first waits are never seen as a
        # change, so the outputs are also computed once at time zero. Yosys
        # rejects a computed initial value, and synthesis tools skip the block.
        "`ifndef SYNTHESIS",
        "`ifndef YOSYS",
        "  initial begin",
        "    #0;",
        *assignments,
        "  end",
        "`endif",
        "`endif",
    ]

    # First corner is the default branch; the others are chosen by macro.
    branches = [(name, path_lines(models[cell])) for name, models in corners]
    if any(paths for _, paths in branches):
        lines += ["", "  specify"]
        if len(branches) == 1:
            lines += branches[0][1]
        else:
            for position, (name, paths) in enumerate(branches[1:]):
                lines.append(f"`{'ifdef' if position == 0 else 'elsif'} {name}")
                lines += paths
            lines += ["`else", *branches[0][1], "`endif"]
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return lines


def drive(corners):
    """The one drive that every cell's multi-input delays name, in every corner."""
    found = {model.drive for _, models in corners for model in models.values()}
    if len(found) != 1:
        raise VerilogError(f"the cells' multi-input delays name {len(found)} drives: {' | '.join(sorted(found))}")
    return found.pop()


def verilog_text(corners, paths, slew, load):
    lines = [f"// Written by {GENERATOR} from the Liberty corners below; do not edit."]
    for position, ((name, _), path) in enumerate(zip(corners, paths)):
        choice = "default" if position == 0 else f"`ifdef {name}"
        lines.append(f"//   {path}  ({name}, {choice})")
    lines += [
        f"// Path delays are cell_rise and cell_fall at input slew {slew:g} ns and load {load:g} pF.",
        "// Edge-sensitive paths carry the delays of transitions that move two or more",
        "// inputs at once (wadsum_multi_input_rise and _fall), fitted for inputs that",
        "// change at one instant; each holds one of its own transitions' delays and",
        "// moves its output one way only. Those delays were measured with",
        f"// {drive(corners)}.",
        "// Outputs take their level one #0 step after the inputs, so that every path",
        "// condition reads the inputs' final state, and once at time zero, so that",
        "// an output whose inputs never change still holds the cell's function.",
        "",
        "`timescale 1ns/10fs",
        "",
    ]
    for cell in corners[0][1]:
        lines += module_lines(cell, corners)
    return "\n".join(lines)


# ==============================================================================
# Command line
# ==============================================================================

def positive(value):
    number = float(value)
    if not number > 0:
        raise argparse.ArgumentTypeError(f"{value} is not a positive number")
    return number


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="Write timed Verilog models from Liberty corners.")
    parser.add_argument("--slew", required=True, type=positive, help="input slew of every delay, ns")
    parser.add_argument("--load", required=True, type=positive, help="output load of every delay, pF")
    parser.add_argument("--out", required=True, type=Path, help="Verilog file to write")
    parser.add_argument("liberty", nargs="+", help="Liberty files, default corner first")
    args = parser.parse_args(argv)

    try:
        corners = [read_corner(path, args.slew, args.load) for path in args.liberty]
        check_corners(corners, args.liberty)
        text = verilog_text(corners, args.liberty, args.slew, args.load)
    except VerilogError as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1

    replace_text(args.out, text)
    print(f"verilog: {len(corners[0][1])} modules over {len(corners)} corners written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
