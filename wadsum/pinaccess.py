# ------------------------------------------------------------------------------
# pinaccess.py  OpenROAD pin access of every cell at every grid phase
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ORIENTS = ("R0", "MX", "MY", "R180")

# The 0.48 um sites meet the 0.42 um Metal2 tracks again after 7 sites, so seven
# phases cover every offset a placer can give a cell.
PHASES = tuple(range(7))

SCRIPT = """\
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
set_thread_count {threads}
read_lef $kit/sg13g2_tech.lef
read_lef $kit/sg13g2_stdcell.lef
read_lef {lef}
read_verilog {netlist}
link_design top
initialize_floorplan -die_area {{0 0 {width} {height}}} -core_area {{10 10 {core_x} {core_y}}} -site CoreSite
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl

# one cell per slot, 40 sites apart; flipped orientations go on flipped rows
set block [ord::get_db_block]
set rows [$block getRows]
set slot 0
foreach inst [$block getInsts] {{
  regexp {{_(\\d+)_(R0|MX|MY|R180)$}} [$inst getName] -> phase orient
  set pair [expr {{$slot / 4}}]
  set flipped [expr {{$orient eq "MX" || $orient eq "R180"}}]
  set row [lindex $rows [expr {{2 * $pair + $flipped}}]]
  set origin [$row getOrigin]
  $inst setOrient $orient
  $inst setLocation [expr {{[lindex $origin 0] + 480 * (40 * ($slot % 4) + $phase)}}] [lindex $origin 1]
  $inst setPlacementStatus FIRM
  incr slot
}}
check_placement
set_routing_layers -signal Metal2-Metal5
pin_access
puts "wadsum pin access finished"
"""


class PinAccessError(Exception):
    pass


# ==============================================================================
# LEF and netlist
# ==============================================================================

def read_macros(lef_text):
    """Signal pins of each MACRO, in file order."""
    macros = {}
    for match in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\s*$", lef_text, re.S | re.M):
        pins = re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\s*$", match.group(2), re.S | re.M)
        signals = [name for name, body in pins if "USE SIGNAL" in body]
        if not signals:
            raise PinAccessError(f"macro {match.group(1)} has no signal pin")
        macros[match.group(1)] = signals
    if not macros:
        raise PinAccessError("the LEF holds no MACRO")
    return macros


def netlist(macros, phases, orients):
    lines = ["module top();"]
    for cell, pins in macros.items():
        for phase in phases:
            for orient in orients:
                name = f"i_{cell}_{phase}_{orient}"
                ports = ", ".join(f".{pin}({name}_{pin})" for pin in pins)
                lines += [f"  wire {name}_{pin};" for pin in pins]
                lines.append(f"  {cell} {name} ({ports});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ==============================================================================
# Log
# ==============================================================================

def judge(log):
    """Pins without access, as (instance, pin); fails unless the run finished."""
    blocked = re.findall(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+?) \(", log)
    if blocked:
        return blocked
    if "wadsum pin access finished" not in log or "Complete pin access" not in log:
        raise PinAccessError("OpenROAD did not finish pin access")
    if not re.search(r"^#macroNoAp\s*=\s*0\s*$", log, re.M):
        raise PinAccessError("OpenROAD reported macros without access points")
    return []


def run(lef, folder, phases=PHASES, orients=ORIENTS, threads=2, timeout=900):
    lef = Path(lef).resolve()
    if not lef.is_file():
        raise PinAccessError(f"there is no {lef}")
    if shutil.which("openroad") is None:
        raise PinAccessError("openroad is not on PATH")
    for variable in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(variable):
            raise PinAccessError(f"{variable} is not set")

    macros = read_macros(lef.read_text())
    # four 40-site slots across, and two rows for each four slots
    slots = len(macros) * len(phases) * len(orients)
    width, height = 100, 20 + 8 * ((slots + 3) // 4)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(netlist(macros, phases, orients))
    script = SCRIPT.format(threads=threads, lef=lef, netlist=folder / "top.v",
                           width=width, height=height, core_x=width - 10, core_y=height - 10)
    (folder / "pin_access.tcl").write_text(script)

    try:
        result = subprocess.run(["openroad", "-exit", "-no_init", str(folder / "pin_access.tcl")],
                                cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise PinAccessError(f"OpenROAD took longer than {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / "openroad.log").write_text(log)
    blocked = judge(log)
    if not blocked and result.returncode != 0:
        raise PinAccessError(f"OpenROAD exited with {result.returncode}")
    return macros, blocked


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wadsum.pinaccess")
    parser.add_argument("--lef", required=True)
    parser.add_argument("--folder", default="build/pinaccess")
    args = parser.parse_args(argv)

    try:
        macros, blocked = run(args.lef, args.folder)
    except PinAccessError as error:
        print(f"pin access: {error}", file=sys.stderr)
        return 1

    for cell, pins in macros.items():
        cut = sorted({pin for instance, pin in blocked if instance.startswith(f"i_{cell}_")})
        verdict = f"no access to {', '.join(cut)}" if cut else "every pin reached"
        print(f"{cell:<16} {len(PHASES)} phases x {len(ORIENTS)} orientations  {verdict}")
    return 1 if blocked else 0


if __name__ == "__main__":
    sys.exit(main())
