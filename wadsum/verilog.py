# ------------------------------------------------------------------------------
# verilog.py  timed Verilog models from the Liberty corners
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, parse_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import EscapedString

from wadsum.files import replace_text

GENERATOR = "wadsum.verilog"

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*\Z")
FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(\S))")


class VerilogError(Exception):
    pass


@dataclass
class TimingPath:
    output:    str
    related:   str
    condition: str
    rise:      float
    fall:      float


@dataclass
class Model:
    name:      str
    outputs:   list
    inputs:    list
    functions: dict
    paths:     list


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
                paths.append(TimingPath(output, pin_name, condition, *delays))

    return Model(group_name(cell, where), outputs, inputs, functions, paths)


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
    return lines


def module_lines(cell, corners):
    model = corners[0][1][cell]
    ports = model.outputs + model.inputs
    lines = [
        "`celldefine",
        f"module {cell} ({', '.join(ports)});",
        f"  output {', '.join(model.outputs)};",
        f"  input {', '.join(model.inputs)};",
        "",
        *(f"  assign {output} = {model.functions[output]};" for output in model.outputs),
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


def verilog_text(corners, paths, slew, load):
    lines = [f"// Written by {GENERATOR} from the Liberty corners below; do not edit."]
    for position, ((name, _), path) in enumerate(zip(corners, paths)):
        choice = "default" if position == 0 else f"`ifdef {name}"
        lines.append(f"//   {path}  ({name}, {choice})")
    lines += [
        f"// Path delays are cell_rise and cell_fall at input slew {slew:g} ns and load {load:g} pF.",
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
