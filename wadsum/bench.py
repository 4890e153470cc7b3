# ------------------------------------------------------------------------------
# bench.py  shared parts of the signoff command benches
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

PDK = "ihp-sg13g2"

# The drive of the transition-matrix bench, which the characteriser's runs
# that move two or more inputs share: each input through a kit buffer from an
# ideal ramp, each output loaded by kit inverter inputs.
DRIVER  = "sg13g2_buf_1"
LOAD    = "sg13g2_inv_1"
RAMP_NS = 0.05               # ideal ramp into each input buffer, 0 to 100 %
LOADS   = 4                  # sg13g2_inv_1 inputs on every output


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Setting:
    corner:  str
    vdd:     float
    header:  Path
    netlist: Path
    folder:  Path


# ==============================================================================
# Environment from signoff
# ==============================================================================


def setting(environ=None):
    """Corner, supply and files that signoff hands a command bench."""
    environ = os.environ if environ is None else environ
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {environ['SIGNOFF_VDD']!r}") from None
    if not 0 < vdd < 10:
        raise BenchError(f"SIGNOFF_VDD of {vdd} V is out of range")
    header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
    for path, kind in ((header, "header"), (netlist, "netlist")):
        if not path.is_file():
            raise BenchError(f"no {kind} {path}")
    return Setting(environ["SIGNOFF_CORNER"], vdd, header, netlist, Path(environ["SIGNOFF_DIR"]))


# ==============================================================================
# Kit files
# ==============================================================================


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PDK


def kit_subcircuits(names, path=None):
    """Text of the named subcircuits of the kit's cell netlist, in the order given."""
    path = Path(path) if path else kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    try:
        text = path.read_text()
    except OSError as problem:
        raise BenchError(f"cannot read kit cells {path}: {problem.strerror}") from None
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.M | re.S | re.I):
        found[match.group(1)] = match.group(0)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path} has no subcircuit {', '.join(missing)}")
    return "\n\n".join(found[name] for name in names)


def subcircuit_ports(text, name):
    """Port order of one subcircuit in a netlist."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return [port for port in match.group(1).split() if "=" not in port]


def instance(name, subcircuit, ports, nodes):
    """SPICE instance line that connects each port of a subcircuit to its node."""
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise BenchError(f"{subcircuit} has ports {', '.join(missing)} that the bench does not drive")
    return f"{name} {' '.join(nodes[port] for port in ports)} {subcircuit}"


# ==============================================================================
# ngspice
# ==============================================================================


def printed_values(path, error=BenchError):
    """{name: value} of the 'name = value' lines that ngspice's print writes."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise error(f"no operating point {path}: {problem.strerror}") from None
    values = {}
    for line in text.split("\n"):
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        try:
            number = float(value.split()[0])
        except (ValueError, IndexError):
            raise error(f"{path}: cannot read {line.strip()!r}") from None
        if not math.isfinite(number):
            raise error(f"{path}: {line.strip()!r} is not a number")
        values[name.strip().lower()] = number
    return values


def run_ngspice(deck, folder, name="bench"):
    """Run one deck in batch mode on one thread; raise on any error line.

    A redefined subcircuit counts as an error, because ngspice keeps the first
    definition and would silently swap a fixture cell for a netlist's own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_root() / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"no {spiceinit}; set PDK_ROOT to the kit installation")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / f"{name}.cir").write_text(deck)

    log = folder / f"{name}.ngspice.log"
    with log.open("w") as stream:
        try:
            process = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, stdout=stream,
                                     stderr=subprocess.STDOUT, env=dict(os.environ, PDK=PDK))
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
    problems = [line.strip() for line in log.read_text(errors="replace").split("\n")
                if line.strip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
                or "aborted" in line.lower() or "redefinition" in line.lower()]
    if process.returncode or problems:
        raise BenchError(f"{problems[0] if problems else f'ngspice exit {process.returncode}'}; see {log}")
    return log
