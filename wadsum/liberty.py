# ------------------------------------------------------------------------------
# liberty.py  Liberty library from characterisation results
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from wadsum.files import read_text, replace_text

GENERATOR = "wadsum.liberty"

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES  = ("rise_power", "fall_power")
SENSES        = ("positive_unate", "negative_unate")

POWER_PIN  = "VDD"
GROUND_PIN = "VSS"

# User-defined attributes, declared with define(): delays of transitions that
# move two or more inputs at once, which Liberty arcs cannot hold. Each output
# pin lists them per edge as "BEFORE>AFTER DELAY, ...", with the levels in the
# order of the cell's wadsum_multi_input_pins, and wadsum_multi_input_drive
# says how they were driven and loaded; wadsum.verilog reads them back.
MULTI_PINS  = "wadsum_multi_input_pins"
MULTI_DRIVE = "wadsum_multi_input_drive"
MULTI_EDGE  = {"rise": "wadsum_multi_input_rise", "fall": "wadsum_multi_input_fall"}
DEFINES = ((MULTI_PINS, "cell", "string"), (MULTI_DRIVE, "cell", "string"),
           (MULTI_EDGE["rise"], "pin", "string"), (MULTI_EDGE["fall"], "pin", "string"))

# Library defaults as sg13g2_stdcell writes them; the maximum capacitance and
# transition follow from the x1 tables.
DEFAULTS = (
    ("default_cell_leakage_power",    "0"),
    ("default_fanout_load",           "1"),
    ("default_inout_pin_cap",         "0.006"),
    ("default_input_pin_cap",         "0.006"),
    ("default_leakage_power_density", "0"),
    ("default_max_fanout",            "8"),
    ("default_output_pin_cap",        "0"),
)


class LibertyError(Exception):
    pass


@dataclass
class Arc:
    output:  str
    related: str
    side:    tuple
    sense:   str
    tables:  dict


@dataclass
class MultiInput:
    drive:    str            # how the inputs were driven and the outputs loaded
    switches: dict           # (output, edge) -> [(before, after, delay ns)]


@dataclass
class Characterisation:
    path:        str
    cell:        str
    footprint:   str
    drive:       int
    corner:      dict
    inputs:      list
    outputs:     dict
    slews:       list
    loads:       list
    arcs:        list
    capacitance: dict
    leakage:     list
    multi_input: MultiInput = None


# ==============================================================================
# Characterisation input
# ==============================================================================

def need(mapping, key, where):
    if not isinstance(mapping, dict):
        raise LibertyError(f"{where}: expected an object, found {type(mapping).__name__}")
    if key not in mapping:
        raise LibertyError(f"{where}: no key '{key}'")
    return mapping[key]


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not a number")
    return float(value)


def axis(data, key, where):
    values = need(data, key, where)
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where}: {key} is not a list of numbers")
    values = [number(v, f"{where}: {key}") for v in values]
    if values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:])):
        raise LibertyError(f"{where}: {key} must be positive and strictly increasing")
    return values


def table(arc, name, rows, columns, where):
    values = need(arc, name, where)
    if not isinstance(values, list) or not all(isinstance(row, list) for row in values):
        raise LibertyError(f"{where}: {name} is not a 2-D list")
    shape = f"{len(values)} x {'/'.join(sorted({str(len(row)) for row in values})) or 0}"
    if len(values) != rows or any(len(row) != columns for row in values):
        raise LibertyError(f"{where}: {name} is {shape}, expected {rows} x {columns} (slews x loads)")
    return [[number(v, f"{where}: {name}") for v in row] for row in values]


def levels(state, names, where):
    if not isinstance(state, dict) or set(state) != set(names):
        found = ", ".join(sorted(state)) if isinstance(state, dict) else repr(state)
        raise LibertyError(f"{where}: state over {found or 'nothing'}, expected {', '.join(names)}")
    if any(state[name] not in (0, 1) or isinstance(state[name], bool) for name in names):
        raise LibertyError(f"{where}: state levels must be 0 or 1")
    return tuple(int(state[name]) for name in names)


def read_arc(entry, data, index):
    where = f"{data.path}: arcs[{index}]"
    output = need(entry, "output", where)
    related = need(entry, "related", where)
    if output not in data.outputs:
        raise LibertyError(f"{where}: output {output} is not an output of {data.cell}")
    if related not in data.inputs:
        raise LibertyError(f"{where}: related pin {related} is not an input of {data.cell}")
    where = f"{data.path}: arc {related} -> {output}"

    side_names = [name for name in data.inputs if name != related]
    side = levels(need(entry, "when", where), side_names, where)
    where += f" when {condition(side_names, side)}"
    sense = need(entry, "sense", where)
    if sense not in SENSES:
        raise LibertyError(f"{where}: sense {sense!r} is not {' or '.join(SENSES)}")

    rows, columns = len(data.slews), len(data.loads)
    tables = {name: table(entry, name, rows, columns, where) for name in TIMING_TABLES + POWER_TABLES}
    return Arc(output, related, side, sense, tables)


def read_file(path, kind="file"):
    return read_text(path, kind, LibertyError)


def read_characterisation(path):
    where = str(path)
    text = read_file(path)
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as error:
        raise LibertyError(f"{where}: not valid JSON: {error.msg} at line {error.lineno}")

    corner = need(raw, "corner", where)
    corner = {
        "name": str(need(corner, "name", f"{where}: corner")),
        "vdd":  number(need(corner, "vdd", f"{where}: corner"), f"{where}: corner vdd"),
        "temp": number(need(corner, "temp", f"{where}: corner"), f"{where}: corner temp"),
    }
    inputs = need(raw, "inputs", where)
    outputs = need(raw, "outputs", where)
    if not isinstance(inputs, list) or not inputs or not all(isinstance(n, str) for n in inputs):
        raise LibertyError(f"{where}: inputs is not a list of pin names")
    if not isinstance(outputs, dict) or not outputs:
        raise LibertyError(f"{where}: outputs is not an object of functions")

    footprint, drive = need(raw, "footprint", where), need(raw, "drive", where)
    if not isinstance(footprint, str) or not re.fullmatch(r"[a-z][a-z0-9]*", footprint):
        raise LibertyError(f"{where}: footprint {footprint!r} is not a lower-case function name")
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise LibertyError(f"{where}: drive {drive!r} is not a positive whole number")

    data = Characterisation(
        path=where, cell=str(need(raw, "cell", where)), footprint=footprint, drive=drive,
        corner=corner, inputs=inputs, outputs=outputs,
        slews=axis(raw, "slews", where), loads=axis(raw, "loads", where),
        arcs=[], capacitance={}, leakage=[])

    # Arcs
    entries = need(raw, "arcs", where)
    if not isinstance(entries, list):
        raise LibertyError(f"{where}: arcs is not a list")
    seen = set()
    for index, entry in enumerate(entries):
        arc = read_arc(entry, data, index)
        key = (arc.output, arc.related, arc.side)
        if key in seen:
            raise LibertyError(f"{where}: arc {arc.related} -> {arc.output} given twice for one state")
        seen.add(key)
        data.arcs.append(arc)

    # Pin capacitance
    capacitance = need(raw, "capacitance", where)
    for name in inputs:
        pin = need(capacitance, name, f"{where}: capacitance")
        data.capacitance[name] = {edge: number(need(pin, edge, f"{where}: capacitance {name}"),
                                               f"{where}: capacitance {name} {edge}")
                                  for edge in ("rise", "fall")}

    # Leakage, one entry per input state
    entries = need(raw, "leakage", where)
    if not isinstance(entries, list):
        raise LibertyError(f"{where}: leakage is not a list")
    states = {}
    for index, entry in enumerate(entries):
        at = f"{where}: leakage[{index}]"
        state = levels(need(entry, "when", at), inputs, at)
        if state in states:
            raise LibertyError(f"{at}: state {condition(inputs, state)} given twice")
        states[state] = number(need(entry, "value", at), f"{at}: value")
    missing = [condition(inputs, s) for s in binary_states(len(inputs)) if s not in states]
    if missing:
        raise LibertyError(f"{where}: no leakage for {', '.join(missing)}")
    data.leakage = sorted(states.items())
    data.multi_input = read_multi_input(need(raw, "multi_input", where), data, f"{where}: multi_input")
    return data


def read_multi_input(record, data, where):
    """Delays of transitions that move two or more inputs; the Verilog writer checks them against the function."""
    drive = need(record, "drive", where)
    if not isinstance(drive, str) or not drive.strip() or '"' in drive:
        raise LibertyError(f"{where}: drive {drive!r} is not a plain description")
    entries = need(record, "switches", where)
    if not isinstance(entries, list):
        raise LibertyError(f"{where}: switches is not a list")
    switches, seen = {}, set()
    for index, entry in enumerate(entries):
        at = f"{where}: switches[{index}]"
        before, after = (need(entry, key, at) for key in ("before", "after"))
        for vector in (before, after):
            if not isinstance(vector, str) or not re.fullmatch(r"[01]+", vector) or len(vector) != len(data.inputs):
                raise LibertyError(f"{at}: {vector!r} is not a level for each of {' '.join(data.inputs)}")
        if sum(a != b for a, b in zip(before, after)) < 2:
            raise LibertyError(f"{at}: {before} to {after} moves fewer than two inputs")
        output, edge = need(entry, "output", at), need(entry, "edge", at)
        if output not in data.outputs:
            raise LibertyError(f"{at}: output {output} is not an output of {data.cell}")
        if edge not in ("rise", "fall"):
            raise LibertyError(f"{at}: edge {edge!r} is not rise or fall")
        delay = number(need(entry, "delay", at), f"{at}: delay")
        if delay <= 0:
            raise LibertyError(f"{at}: delay {delay} is not positive")
        if (output, before, after) in seen:
            raise LibertyError(f"{at}: {output} on {before} to {after} given twice")
        seen.add((output, before, after))
        switches.setdefault((output, edge), []).append((before, after, delay))
    return MultiInput(drive, {key: sorted(values) for key, values in switches.items()})


def binary_states(count):
    return [tuple((value >> (count - 1 - bit)) & 1 for bit in range(count)) for value in range(2 ** count)]


# ==============================================================================
# LEF sizes
# ==============================================================================

MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.S | re.M)
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


def macro_areas(path):
    text = read_file(path, "LEF file")
    areas = {}
    for match in MACRO.finditer(text):
        size = SIZE.search(match.group(2))
        if size is None:
            raise LibertyError(f"{path}: macro {match.group(1)} has no SIZE")
        try:
            width, height = float(size.group(1)), float(size.group(2))
        except ValueError:
            raise LibertyError(f"{path}: macro {match.group(1)} has a bad SIZE")
        areas[match.group(1)] = width * height
    return areas


# ==============================================================================
# Liberty text
# ==============================================================================

def text(value):
    written = f"{value:.6g}"
    return "0" if written == "-0" else written


def index_text(values):
    return f'("{", ".join(text(v) for v in values)}")'


def condition(names, state):
    return "&".join(name if level else f"!{name}" for name, level in zip(names, state))


def sdf_condition(names, state):
    return " && ".join(f"{name} == 1'b{level}" for name, level in zip(names, state))


def template_names(data):
    size = f"{len(data.slews)}x{len(data.loads)}ds{data.drive}"
    return f"delay_{size}", f"power_{size}"


def table_lines(name, template, values, slews, loads):
    rows = [f'"{", ".join(text(v) for v in row)}"' for row in values]
    return [
        f"{name} ({template}) {{",
        f"  index_1 {index_text(slews)};",
        f"  index_2 {index_text(loads)};",
        "  values ( \\",
        *(f"    {row}, \\" for row in rows[:-1]),
        f"    {rows[-1]} \\",
        "  );",
        "}",
    ]


def indented(lines, depth):
    return [" " * depth + line if line else line for line in lines]


def slowest(arcs):
    """Default group over the side states: element-wise maximum, common sense or non_unate."""
    tables = {}
    for name in TIMING_TABLES:
        stack = [arc.tables[name] for arc in arcs]
        tables[name] = [[max(cells) for cells in zip(*rows)] for rows in zip(*stack)]
    senses = {arc.sense for arc in arcs}
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    return sense, tables


def timing_lines(related, side_names, arc_side, sense, tables, delay, slews, loads):
    lines = [f'related_pin : "{related}";']
    if arc_side is not None:
        lines.append(f'sdf_cond : "{sdf_condition(side_names, arc_side)}";')
    lines += [f"timing_sense : {sense};", "timing_type : combinational;"]
    if arc_side is not None:
        lines.append(f'when : "{condition(side_names, arc_side)}";')
    for name in TIMING_TABLES:
        lines += table_lines(name, delay, tables[name], slews, loads)
    return ["timing () {", *indented(lines, 2), "}"]


def power_lines(related, when, tables, power, slews, loads):
    lines = [f'related_pin : "{related}";']
    if when is not None:
        lines.append(f'when : "{when}";')
    for name in POWER_TABLES:
        lines += table_lines(name, power, tables[name], slews, loads)
    return ["internal_power () {", *indented(lines, 2), "}"]


def mean_power(arcs):
    """Group without when: element-wise mean over the side states, taken as equally likely."""
    return {name: [[sum(cells) / len(cells) for cells in zip(*rows)]
                   for rows in zip(*(arc.tables[name] for arc in arcs))]
            for name in POWER_TABLES}


def output_pin_lines(data, output, delay, power):
    slews, loads = data.slews, data.loads
    lines = [
        'direction : "output";',
        f'function : "{data.outputs[output]}";',
        f'related_power_pin : "{POWER_PIN}";',
        f'related_ground_pin : "{GROUND_PIN}";',
        f"max_capacitance : {text(max(loads))};",
        f"min_capacitance : {text(min(loads))};",
    ]

    for edge in ("rise", "fall"):
        entries = data.multi_input.switches.get((output, edge), [])
        listed = ", ".join(f"{before}>{after} {text(delay)}" for before, after, delay in entries)
        lines.append(f'{MULTI_EDGE[edge]} : "{listed}";')

    arcs = sorted((arc for arc in data.arcs if arc.output == output),
                  key=lambda arc: (data.inputs.index(arc.related), arc.side))
    for related in data.inputs:
        group = [arc for arc in arcs if arc.related == related]
        if not group:
            continue
        side_names = [name for name in data.inputs if name != related]
        sense, tables = slowest(group)
        lines += timing_lines(related, side_names, None, sense, tables, delay, slews, loads)
        for arc in group:
            lines += timing_lines(related, side_names, arc.side, arc.sense, arc.tables, delay, slews, loads)

    for related in data.inputs:
        group = [arc for arc in arcs if arc.related == related]
        if not group:
            continue
        side_names = [name for name in data.inputs if name != related]
        for arc in group:
            lines += power_lines(related, condition(side_names, arc.side), arc.tables, power, slews, loads)
        lines += power_lines(related, None, mean_power(group), power, slews, loads)
    return [f"pin ({output}) {{", *indented(lines, 2), "}"]


def input_pin_lines(data, name):
    rise, fall = data.capacitance[name]["rise"], data.capacitance[name]["fall"]
    lines = [
        'direction : "input";',
        f'related_power_pin : "{POWER_PIN}";',
        f'related_ground_pin : "{GROUND_PIN}";',
        f"capacitance : {text((rise + fall) / 2)};",
        f"rise_capacitance : {text(rise)};",
        f"fall_capacitance : {text(fall)};",
        f"max_transition : {text(max(data.slews))};",
    ]
    return [f"pin ({name}) {{", *indented(lines, 2), "}"]


def cell_lines(data, area):
    delay, power = template_names(data)
    values = [value for _, value in data.leakage]
    lines = [
        f"area : {text(area)};",
        f'cell_footprint : "{data.footprint}";',
        f"cell_leakage_power : {text(sum(values) / len(values))};",
        f'{MULTI_PINS} : "{" ".join(data.inputs)}";',
        f'{MULTI_DRIVE} : "{data.multi_input.drive}";',
    ]
    for state, value in data.leakage:
        lines += ["leakage_power () {", f"  value : {text(value)};",
                  f'  when : "{condition(data.inputs, state)}";', "}"]
    lines += [
        f"pg_pin ({POWER_PIN}) {{", f'  voltage_name : "{POWER_PIN}";', "  pg_type : primary_power;", "}",
        f"pg_pin ({GROUND_PIN}) {{", f'  voltage_name : "{GROUND_PIN}";', "  pg_type : primary_ground;", "}",
    ]
    for output in data.outputs:
        lines += output_pin_lines(data, output, delay, power)
    for name in data.inputs:
        lines += input_pin_lines(data, name)
    return [f"cell ({data.cell}) {{", *indented(lines, 2), "}"]


def template_lines(data):
    delay, power = template_names(data)
    lines = []
    for kind, name, slew_variable in (("lu_table_template", delay, "input_net_transition"),
                                      ("power_lut_template", power, "input_transition_time")):
        lines += [
            f"{kind} ({name}) {{",
            f"  variable_1 : {slew_variable};",
            "  variable_2 : total_output_net_capacitance;",
            f"  index_1 {index_text(data.slews)};",
            f"  index_2 {index_text(data.loads)};",
            "}",
        ]
    return lines


def library_text(characterisations, areas):
    first = characterisations[0]
    corner, slews = first.corner, first.slews
    weakest = min(characterisations, key=lambda data: data.drive)

    header = [
        "/*",
        f" * wadsum_{corner['name']}, written by {GENERATOR} from",
        *(f" *   {data.path}" for data in characterisations),
        " */",
        "",
    ]

    # Units and thresholds as in sg13g2_stdcell
    lines = [
        "delay_model : table_lookup;",
        "time_unit : \"1ns\";",
        "capacitive_load_unit (1,pf);",
        "voltage_unit : \"1V\";",
        "current_unit : \"1uA\";",
        "leakage_power_unit : \"1pW\";",
        "pulling_resistance_unit : \"1kohm\";",
        *(f"{name} : {value};" for name, value in DEFAULTS),
        f"default_max_capacitance : {text(max(weakest.loads))};",
        f"default_max_transition : {text(max(slews))};",
        "in_place_swap_mode : match_footprint;",
        "input_threshold_pct_fall : 50;",
        "input_threshold_pct_rise : 50;",
        "output_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;",
        "slew_derate_from_library : 1;",
        "slew_lower_threshold_pct_fall : 20;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_upper_threshold_pct_rise : 80;",
        "nom_process : 1;",
        f"nom_temperature : {text(corner['temp'])};",
        f"nom_voltage : {text(corner['vdd'])};",
        f"voltage_map ({POWER_PIN}, {text(corner['vdd'])});",
        f"voltage_map ({GROUND_PIN}, 0);",
        f"operating_conditions ({corner['name']}) {{",
        "  process : 1;",
        f"  temperature : {text(corner['temp'])};",
        f"  voltage : {text(corner['vdd'])};",
        "}",
        f"default_operating_conditions : {corner['name']};",
        *(f"define ({name}, {group}, {kind});" for name, group, kind in DEFINES),
    ]

    # Templates, one pair per drive
    drives = {}
    for data in characterisations:
        drives.setdefault(data.drive, data)
    for drive in sorted(drives):
        lines += template_lines(drives[drive])

    for data in characterisations:
        lines += cell_lines(data, areas[data.cell])

    body = [f"library (wadsum_{corner['name']}) {{", *indented(lines, 2), "}"]
    return "\n".join(header + body) + "\n"


# ==============================================================================
# Checks across files
# ==============================================================================

def check_together(characterisations, areas, lef):
    first = characterisations[0]
    cells, drives = {}, {}
    for data in characterisations:
        if data.corner != first.corner:
            raise LibertyError(
                f"mixed corners: {data.path} is {data.corner['name']} "
                f"({text(data.corner['vdd'])} V, {text(data.corner['temp'])} C), "
                f"{first.path} is {first.corner['name']} "
                f"({text(first.corner['vdd'])} V, {text(first.corner['temp'])} C)")
        if data.slews != first.slews:
            raise LibertyError(f"{data.path}: slews differ from {first.path}; the templates share one slew index")
        other = drives.setdefault(data.drive, data)
        if data.loads != other.loads:
            raise LibertyError(f"{data.path}: loads differ from {other.path} of the same drive x{data.drive}; "
                               f"one template serves each drive")
        if data.cell in cells:
            raise LibertyError(f"cell {data.cell} given twice: {cells[data.cell]} and {data.path}")
        cells[data.cell] = data.path
        if data.cell not in areas:
            raise LibertyError(f"{data.path}: cell {data.cell} is not a macro of {lef}")


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="Write the Liberty library of one corner.")
    parser.add_argument("--lef", required=True, type=Path, help="LEF with the cell sizes")
    parser.add_argument("--out", required=True, type=Path, help="Liberty file to write")
    parser.add_argument("json", nargs="+", help="characterisation results, one corner")
    args = parser.parse_args(argv)

    try:
        characterisations = [read_characterisation(path) for path in args.json]
        areas = macro_areas(args.lef)
        check_together(characterisations, areas, args.lef)
        text_out = library_text(characterisations, areas)
    except LibertyError as error:
        print(f"liberty: error: {error}", file=sys.stderr)
        return 1

    replace_text(args.out, text_out)
    corner = characterisations[0].corner["name"]
    print(f"liberty: {len(characterisations)} cells of {corner} written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
