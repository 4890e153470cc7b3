# ------------------------------------------------------------------------------
# gatesim.py  routed netlist against its RTL in Icarus
# ------------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from wadsum import catalogue
from wadsum.files import read_text, replace_text

SEED        = 1
CYCLES      = 2000           # random cycles, compared and dumped for their activity
WARM_UP     = 8              # cycles before registers are compared
HELD        = 1000           # cycles compared before the dump, inputs held in runs
RUN         = 50             # cycles of one held run
SHOWN       = 10             # mismatches printed in full
CLOCK_TO_Q  = "0.01"         # ns, on every flip-flop output of the kit model's copy
TIMEOUT_S   = 1800
BENCH       = "gatesim_bench"
DUT         = "dut"
GOLDEN      = "rtl"
COMMAND     = "python -m wadsum.gatesim"

# Modules of the kit's model that hold state, found by the primitive they use
STATE_PRIMITIVE = re.compile(r"^\s*(ihp_dff\w*|ihp_latch\w*)\s", re.M)
FLOP_PRIMITIVE  = re.compile(r"ihp_dff")
OUTPUT_GATE     = re.compile(r"^(\s*)(buf|not)(\s*\(\s*)(\w+)(\s*,)", re.M)
OUTPUT_PORTS    = re.compile(r"^\s*output\s+([\w\s,]+);", re.M)

MODULE      = re.compile(r"^\s*module\s+([A-Za-z_]\w*)\s*\(", re.M)
PORT        = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?([A-Za-z_]\w*)\s*;", re.M)
INSTANCE    = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.M)
# Yosys names a register cell after its RTL bit (acc[3]$_DFF_P_), with the
# generate blocks and instances above it (stage[0].r$_DFF_P_), and marks the
# value that its set or reset loads (_DFF_PN1_ loads 1).
REGISTER    = re.compile(r"^((?:[A-Za-z_]\w*(?:\[\d+\])?\.)*[A-Za-z_]\w*(?:\[\d+\])?)\$_(\w+)_$")
LOADS_ONE   = re.compile(r"^(?:DFF|DFFE|DFFSR|DFFSRE)_[PN][PN]1")
CLOCK       = re.compile(r"^create_clock\s.*-period\s+([0-9.]+)\s.*\[get_ports\s+\{?(\w+)\}?\]", re.M)
SUMMARY     = re.compile(r"^gatesim cycles (\d+) held (\d+) registers (\d+) outputs (\d+) mismatches (\d+) "
                         r"unknown (\d+)$", re.M)
STATE       = re.compile(r"^state ([01xz]+)$", re.M)
KEYWORDS    = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule", "always", "initial"}


class GatesimError(Exception):
    pass


@dataclass
class Port:
    direction: str
    name:      str
    width:     int


@dataclass
class Register:
    instance: str            # as the netlist names it, without the escape
    golden:   str            # hierarchical name in the RTL, below its top
    inverted: bool = False   # the cell holds the register's complement


@dataclass
class StateCell:
    flop:    bool            # False for a latch
    set_pin: bool            # has SET_B


# ==============================================================================
# Netlist and constraints
# ==============================================================================

def module_blocks(model_text):
    """(module name or None, text) of each part of a model, split after each endmodule."""
    parts = re.split(r"(^\s*endmodule\b)", model_text, flags=re.M)
    blocks = ["".join(parts[index:index + 2]) for index in range(0, len(parts), 2)]
    return [(MODULE.search(block).group(1) if MODULE.search(block) else None, block) for block in blocks]


def state_modules(model_text):
    """{module: StateCell} of the kit model's flip-flops and latches."""
    found = {}
    for module, block in module_blocks(model_text):
        primitives = STATE_PRIMITIVE.findall(block)
        if module and primitives:
            header = block[block.index("module"):block.index(";", block.index("module"))]
            found[module] = StateCell(any(FLOP_PRIMITIVE.match(name) for name in primitives),
                                      re.search(r"\bSET_B\b", header) is not None)
    if not found:
        raise GatesimError("the kit's model holds no module with a flip-flop or latch primitive")
    return found


def kit_copy(model_text):
    """The kit's model with a clock-to-Q delay on every flip-flop output.

    Without delays a register that sees the clock a few buffers later than
    another can take that one's new value in the same edge, so each flip-flop
    output is given CLOCK_TO_Q. The clock tree still has no delay."""
    state = state_modules(model_text)
    parts = []
    for module, block in module_blocks(model_text):
        if module in state and state[module].flop:
            outputs = {name.strip() for names in OUTPUT_PORTS.findall(block) for name in names.split(",")}
            block = OUTPUT_GATE.sub(
                lambda gate: (f"{gate.group(1)}{gate.group(2)} #({CLOCK_TO_Q}){gate.group(3)}{gate.group(4)}"
                              f"{gate.group(5)}") if gate.group(4) in outputs else gate.group(0), block)
            delayed = rf"(buf|not) #\({re.escape(CLOCK_TO_Q)}\)\s*\(\s*"
            if not any(re.search(rf"{delayed}{name}\s*,", block) for name in outputs):
                raise GatesimError(f"{module}: no buf or not primitive drives an output, so no delay is added")
        parts.append(block)
    return "".join(parts)


def top_module(text, where):
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise GatesimError(f"{where}: expected one flat module, found {len(modules)}")
    return modules[0]


def ports(text, where):
    found = [Port(direction, name, abs(int(high) - int(low)) + 1 if high else 1)
             for direction, high, low, name in PORT.findall(text)]
    if not found:
        raise GatesimError(f"{where}: no port declarations")
    if any(port.direction == "inout" for port in found):
        raise GatesimError(f"{where}: inout ports are not driven by the testbench")
    return found


def registers(text, state, where):
    """The netlist's flip-flops, each with the RTL register bit its name gives."""
    found = []
    for master, name in INSTANCE.findall(text):
        if master in KEYWORDS or master not in state:
            continue
        instance = name.removeprefix("\\")
        if not state[master].flop:
            raise GatesimError(f"{where}: {instance} is a latch ({master}), which the testbench does not compare")
        parsed = REGISTER.match(instance)
        if parsed is None:
            raise GatesimError(f"{where}: flip-flop {instance} ({master}) does not name its RTL register")
        # A register that a set loads with 1 is built from a reset-only cell
        # with its data and output inverted.
        inverted = LOADS_ONE.match(parsed.group(2)) is not None and not state[master].set_pin
        found.append(Register(instance, parsed.group(1), inverted))
    if not found:
        raise GatesimError(f"{where}: no flip-flop of the kit's model")
    return found


def clock(sdc_text, where):
    """(port, period in ns) of the one clock of the block's SDC."""
    clocks = CLOCK.findall(sdc_text)
    if len(clocks) != 1:
        raise GatesimError(f"{where}: expected one create_clock on a port, found {len(clocks)}")
    period, port = clocks[0]
    if not float(period) > 0:
        raise GatesimError(f"{where}: clock period {period} is not positive")
    return port, float(period)


def golden_copy(text, top, where):
    """The RTL with its top module renamed, so it sits beside the netlist, and
    with the library cells that it places by name taken from golden_cells."""
    renamed, count = re.subn(rf"^(\s*module\s+){top}(\s*\()", rf"\1{GOLDEN}_{top}\2", text, flags=re.M)
    if count > 1:
        raise GatesimError(f"{where}: module {top} is declared {count} times")
    for cell in catalogue.CELLS:
        renamed = re.sub(rf"(?<![\w$\\]){cell}(?![\w$])", f"{GOLDEN}_{cell}", renamed)
    return renamed


def golden_cells():
    """Library cells as their functions alone, for RTL that places them by name.
    They are written from the catalogue, never from the model under test."""
    lines = []
    for cell in catalogue.CELLS.values():
        pins = [*cell.outputs, *cell.inputs]
        lines += [f"module {GOLDEN}_{cell.name} ({', '.join(pins)});",
                  f"  output {', '.join(cell.outputs)};",
                  f"  input {', '.join(cell.inputs)};"]
        lines += [f"  assign {output} = {function};" for output, function in cell.outputs.items()]
        lines += ["endmodule", ""]
    return "\n".join(lines)


# ==============================================================================
# Testbench
# ==============================================================================

def escaped(name):
    return name if re.fullmatch(r"[A-Za-z_]\w*", name) else f"\\{name} "


def random_value(width):
    """A random value for a port, from as many 32-bit $random calls as it needs."""
    calls = ", ".join(["$random(seed)"] * ((width + 31) // 32))
    return f"{{{calls}}}" if width > 32 else calls


def bench_text(top, block_ports, clock_port, period, flops, seed, cycles, vcd):
    names = {port.name for port in block_ports}
    if clock_port not in names:
        raise GatesimError(f"{top}: the clock {clock_port} is not a port")
    inputs = [port for port in block_ports if port.direction == "input" and port.name != clock_port]
    outputs = [port for port in block_ports if port.direction == "output"]
    if not outputs:
        raise GatesimError(f"{top}: no output port")

    def vector(port):
        return f"[{port.width - 1}:0] " if port.width > 1 else ""

    quarter = f"{period / 4:.6f}"
    lines = ["`timescale 1ns/1ps", "", f"module {BENCH};",
             f"  reg {clock_port} = 1'b0;"]
    lines += [f"  reg {vector(port)}{port.name};" for port in inputs]
    lines += [f"  wire {vector(port)}{port.name}_{side};" for port in outputs for side in (DUT, GOLDEN)]
    lines += ["  integer seed = %d, cycle, mismatches = 0, unknown = 0;" % seed, ""]
    for module, side in ((top, DUT), (f"{GOLDEN}_{top}", GOLDEN)):
        connections = [f".{port.name}({port.name})" for port in block_ports if port.direction == "input"]
        connections += [f".{port.name}({port.name}_{side})" for port in outputs]
        lines.append(f"  {module} {side} ({', '.join(connections)});")

    lines += [
        "",
        "  task compare(input [1023:0] name, input netlist, input golden);",
        "    begin",
        "      if (netlist !== golden) begin",
        "        mismatches = mismatches + 1;",
        f"        if (mismatches <= {SHOWN})",
        '          $display("mismatch cycle %0d %0s netlist %b rtl %b", cycle, name, netlist, golden);',
        "      end else if (netlist !== 1'b0 && netlist !== 1'b1) begin",
        "        unknown = unknown + 1;",
        f"        if (unknown <= {SHOWN})",
        '          $display("unknown cycle %0d %0s %b", cycle, name, netlist);',
        "      end",
        "    end",
        "  endtask",
        "",
        "  task check;",
        "    begin",
    ]
    for flop in flops:
        value = f"{DUT}.{escaped(flop.instance)}.Q"
        lines.append(f'      compare("{flop.golden}", {"~" if flop.inverted else ""}{value}, {GOLDEN}.{flop.golden});')
    for port in outputs:
        bits = [f"[{bit}]" for bit in range(port.width)] if port.width > 1 else [""]
        lines += [f'      compare("{port.name}{bit}", {port.name}_{DUT}{bit}, {port.name}_{GOLDEN}{bit});'
                  for bit in bits]
    lines += ["    end", "  endtask", ""]

    # the RTL's register bits, one character each in the order of flops
    state = ", ".join(f"{GOLDEN}.{flop.golden}" for flop in flops)
    lines += ["  task record;", f'    $display("state %b", {{{state}}});', "  endtask", ""]

    lines += ["  task drive;", "    begin"]
    lines += [f"      {port.name} = {random_value(port.width)};" for port in inputs]
    lines += ["    end", "  endtask", ""]

    # Registers are compared a quarter period after each clock edge, and
    # inputs change a quarter period before the rising edge, away from both.
    # Held runs come before the dump: a multiply-accumulate's upper bits move
    # only when operands stay put over many cycles.
    compared = len(flops) + sum(port.width for port in outputs)
    total = WARM_UP + HELD + cycles
    lines += [
        "  initial begin",
        "    drive;",
        f"    for (cycle = 0; cycle < {total}; cycle = cycle + 1) begin",
        f"      if (cycle == {WARM_UP + HELD}) begin",
        f'        $dumpfile("{vcd}");',
        f"        $dumpvars(0, {BENCH}.{DUT});",
        "      end",
        f"      #{quarter} {clock_port} = 1'b1;",
        f"      #{quarter} if (cycle >= {WARM_UP}) begin check; record; end",
        f"      #{quarter} {clock_port} = 1'b0;",
        f"      #{quarter} if (cycle >= {WARM_UP}) check;",
        f"      if (cycle < {WARM_UP} || cycle >= {WARM_UP + HELD} || (cycle - {WARM_UP}) % {RUN} == {RUN - 1}) drive;",
        "    end",
        f'    $display("gatesim cycles %0d held {HELD} registers {len(flops)} outputs {compared - len(flops)} '
        'mismatches %0d unknown %0d", cycle - ' + f'{WARM_UP + HELD}, mismatches, unknown);',
        "    $finish;",
        "  end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def coverage(output, flops, where):
    """Fail unless every register takes both levels and no two are equal on
    every compared cycle, so that each one was tested on its own."""
    states = STATE.findall(output)
    if not states or any(len(state) != len(flops) for state in states):
        raise GatesimError(f"{where}: no register state for every compared cycle")
    columns = ["".join(state[index] for state in states) for index in range(len(flops))]
    still = [flop.golden for flop, column in zip(flops, columns) if "0" not in column or "1" not in column]
    if still:
        raise GatesimError(f"{where}: the stimulus never moves {', '.join(still)}")
    first = {}
    for flop, column in zip(flops, columns):
        if column in first:
            raise GatesimError(f"{where}: the stimulus never sets {first[column]} and {flop.golden} apart")
        first[column] = flop.golden
    return len(states)


# ==============================================================================
# Simulation
# ==============================================================================

def run(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise GatesimError(f"{command[0]}: not on PATH") from None
    except subprocess.TimeoutExpired:
        raise GatesimError(f"{what}: no result in {TIMEOUT_S} s") from None
    (folder / f"{command[0]}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise GatesimError(f"{what}: {command[0]} exited with {result.returncode}, log in {folder}/{command[0]}.log")
    return result.stdout


def summary(output, cycles, flops, where):
    found = SUMMARY.findall(output)
    if len(found) != 1:
        raise GatesimError(f"{where}: no summary line from the testbench")
    done, held, registers_compared, outputs, mismatches, unknown = map(int, found[0])
    if done != cycles or held != HELD or registers_compared != flops:
        raise GatesimError(f"{where}: the testbench ran {done} cycles after {held} held ones on "
                           f"{registers_compared} registers, not {cycles} after {HELD} on {flops}")
    return {"cycles": done, "held": held, "registers": registers_compared, "outputs": outputs,
            "mismatches": mismatches, "unknown": unknown}


def simulate(netlist, rtl, sdc, kit_model, models, folder, seed=SEED, cycles=CYCLES):
    """Simulate the netlist beside its RTL; the figures of the run and the VCD's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = read_text(netlist, "netlist", GatesimError)
    top = top_module(text, netlist)
    block_ports = ports(text, netlist)
    kit_text = read_text(kit_model, "kit model", GatesimError)
    flops = registers(text, state_modules(kit_text), netlist)
    clock_port, period = clock(read_text(sdc, "SDC", GatesimError), sdc)

    sources = [folder / "golden_cells.v"]
    replace_text(sources[0], golden_cells())
    for number, path in enumerate(rtl):
        copy = folder / f"rtl_{number}_{Path(path).name}"
        replace_text(copy, golden_copy(read_text(path, "RTL file", GatesimError), top, path))
        sources.append(copy)
    if not any(re.search(rf"^\s*module\s+{GOLDEN}_{top}\s*\(", path.read_text(), re.M) for path in sources[1:]):
        raise GatesimError(f"{netlist}: no RTL file holds module {top}")

    vcd = folder / "activity.vcd"
    bench = folder / "bench.v"
    replace_text(bench, bench_text(top, block_ports, clock_port, period, flops, seed, cycles, vcd.name))
    for model in models:
        if not Path(model).is_file():
            raise GatesimError(f"{model}: no such model")
    replace_text(folder / "kit_model.v", kit_copy(kit_text))
    run(["iverilog", "-g2012", "-o", "bench.vvp", "kit_model.v",
         *(str(Path(model).resolve()) for model in models), str(Path(netlist).resolve()),
         *(str(path.resolve()) for path in sources), bench.name], folder, f"{top}: compile")
    output = run(["vvp", "-n", "bench.vvp"], folder, f"{top}: simulation")
    figures = summary(output, cycles, len(flops), top)
    coverage(output, flops, top)
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise GatesimError(f"{top}: the simulation wrote no VCD")
    return figures | {"seed": seed, "clock_ns": period, "design": top}, vcd


def result_text(figures, vcd):
    lines = [f"# written by {COMMAND}"]
    lines += [f"{key} = {figures[key]}" for key in ("design", "seed", "cycles", "held", "clock_ns", "registers",
                                                   "outputs", "mismatches", "unknown")]
    lines.append(f"vcd = {vcd}")
    return "\n".join(lines) + "\n"


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate a routed netlist against its RTL; fail on any difference.")
    parser.add_argument("--netlist", required=True, help="final netlist (6_final.v)")
    parser.add_argument("--sdc", required=True, help="the block's SDC, for its clock")
    parser.add_argument("--rtl", required=True, nargs="+", help="RTL files, the block's top among them")
    parser.add_argument("--kit-model", required=True, help="the kit's Verilog model with its primitives")
    parser.add_argument("--model", action="append", default=[], help="further cell models (wadsum.v)")
    parser.add_argument("--folder", required=True, help="work folder for the testbench and the VCD")
    parser.add_argument("--out", required=True, help="result file")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args(argv)

    try:
        if args.cycles < 1:
            raise GatesimError(f"{args.cycles} cycles: at least one is needed")
        figures, vcd = simulate(args.netlist, args.rtl, args.sdc, args.kit_model, args.model, args.folder,
                                args.seed, args.cycles)
    except GatesimError as error:
        print(f"gatesim: {error}", file=sys.stderr)
        return 1
    print(f"gatesim: {figures['design']}, {figures['cycles']} cycles, {figures['registers']} registers and "
          f"{figures['outputs']} output bits, {figures['mismatches']} mismatches, {figures['unknown']} unknown")
    if figures["mismatches"] or figures["unknown"]:
        print(f"gatesim: the netlist differs from its RTL, see {Path(args.folder) / 'vvp.log'}", file=sys.stderr)
        return 1
    replace_text(args.out, result_text(figures, vcd))
    return 0


if __name__ == "__main__":
    sys.exit(main())
