# ------------------------------------------------------------------------------
# levels.py  DC output levels of one cell under load
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from wadsum.bench import BenchError, kit_subcircuits, printed_values, run_ngspice, setting, subcircuit_ports
from wadsum.catalogue import CatalogueError, cell as find_cell

LOAD     = "sg13g2_inv_1"
RESULTS  = "levels.txt"
SUPPLY   = "v(vdd)"
AGREE_V  = 1e-3              # largest gap between the deck's supply and SIGNOFF_VDD


# ==============================================================================
# Deck
# ==============================================================================


def net(port, index):
    return f"{port.lower()}_{index}"


def probes(cell):
    vectors = range(len(list(cell.vectors())))
    return [f"v({net(output, index)})" for index in vectors for output in cell.outputs]


def deck(cell, header, netlist):
    """One copy of the cell per input vector, every output into one inverter."""
    lines = [f"* {cell.name} DC levels",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             "",
             kit_subcircuits([LOAD]),
             "",
             "vvdd vdd 0 {vdd}",
             "vvss vss 0 0"]

    for index, vector in enumerate(cell.vectors()):
        ports = " ".join("vdd" if port == "VDD" else "vss" if port == "VSS" else net(port, index)
                         for port in cell.ports)
        lines += [""]
        lines += [f"v{net(pin, index)} {net(pin, index)} 0 {'{vdd}' if vector[pin] else '0'}" for pin in cell.inputs]
        lines += [f"x{cell.name}_{index} {ports} {cell.name}"]
        lines += [f"xload_{net(output, index)} load_{net(output, index)} {net(output, index)} vdd vss {LOAD}"
                  for output in cell.outputs]

    lines += ["",
              ".control",
              "set num_threads=1",
              "op",
              f"print {SUPPLY} {' '.join(probes(cell))} > {RESULTS}",
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


# ==============================================================================
# Operating point
# ==============================================================================


def read_levels(path, cell):
    """(supply, {(output, vector index): volts}) from the printed operating point."""
    values = printed_values(path)
    missing = [name for name in (SUPPLY, *probes(cell)) if name not in values]
    if missing:
        raise BenchError(f"{path}: no value of {', '.join(missing)}")
    return values[SUPPLY], {(output, index): values[f"v({net(output, index)})"]
                            for index in range(len(list(cell.vectors()))) for output in cell.outputs}


# ==============================================================================
# Figures
# ==============================================================================


def summarise(cell, volts, vdd):
    """Figures in percent of VDD; wrong-side outputs are counted, not levelled."""
    figures, errors = {}, 0
    highs, lows = [], []
    for output in cell.outputs:
        found = {1: [], 0: []}
        for index, vector in enumerate(cell.vectors()):
            share = 100 * volts[(output, index)] / vdd
            expected = cell.evaluate(output, vector)
            if (share > 50) if expected else (share < 50):
                found[expected].append(share)
            else:
                errors += 1
        for level, word in ((1, "high"), (0, "low")):
            if not found[level]:
                raise BenchError(f"{cell.name} {output} reaches no correct {word} level")
        figures[f"{output.lower()}_high_min_pct"] = min(found[1])
        figures[f"{output.lower()}_low_max_pct"]  = max(found[0])
        highs += found[1]
        lows  += found[0]

    return {"high_min_pct":    min(highs),
            "low_max_pct":     max(lows),
            "function_errors": errors,
            **figures}


# ==============================================================================
# Main
# ==============================================================================


def measure(cell, bench):
    ports = subcircuit_ports(bench.netlist.read_text(errors="replace"), cell.name)
    if [port.upper() for port in ports] != list(cell.ports):
        raise BenchError(f"{bench.netlist}: {cell.name} has ports {' '.join(ports)}, "
                         f"{' '.join(cell.ports)} expected")

    # Clear the last run's results first, so a deck that prints nothing cannot pass on old levels.
    results = bench.folder / RESULTS
    results.unlink(missing_ok=True)
    run_ngspice(deck(cell, bench.header, bench.netlist), bench.folder, "levels")

    supply, volts = read_levels(results, cell)
    if abs(supply - bench.vdd) > AGREE_V:
        raise BenchError(f"the deck ran at {supply:.4g} V where SIGNOFF_VDD is {bench.vdd:.4g} V")
    return summarise(cell, volts, bench.vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC output levels of one extracted cell at one corner.")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        cell = find_cell(args.cell)
        bench = setting()
        figures = measure(cell, bench)
    except (BenchError, CatalogueError, OSError) as problem:
        sys.exit(f"levels: {problem}")

    print(f"levels: {cell.name} at {bench.corner}")
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "function_errors" else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
