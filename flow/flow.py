#!/usr/bin/env python3
"""The logic through the kit's stock OpenROAD flow, then timed by OpenSTA at each corner alone."""
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
DESIGN = "haktap_logic"
CORES = "2"
CORNERS = ("slow", "fast")

# routed layout: parasitics, the netlist without fill and taps, cells and area
EXTRACT = """
read_db $::env(FLOW_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef route.spef
set block [ord::get_db_block]
set physical {}
set cells 0
set area 0
set dangling 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP} || [string match ENDCAP* [$master getType]]} {
    lappend physical [$master getName]
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  foreach iterm [$inst getITerms] {
    if {![$iterm isOutputSignal]} continue
    set net [$iterm getNet]
    if {$net eq "NULL" || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { incr dangling }
  }
}
write_verilog -remove_cells [lsort -unique $physical] route.v
set dbu [$block getDbUnitsPerMicron]
puts "cells $cells"
puts "area_um2 [expr {double($area) / $dbu / $dbu}]"
puts "dangling_drivers $dangling"
"""

# one corner's libraries alone, routed parasitics, 5 % derate on cells and nets, early and late
TIMING = """
foreach lib $::env(FLOW_LIBS) { read_liberty $lib }
read_verilog route.v
link_design $::env(FLOW_DESIGN)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef route.spef
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
puts "== check_setup"
check_setup -verbose
puts "== end"
report_units
report_parasitic_annotation
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay min_max -digits 2
"""


class FlowError(Exception):
    pass


def one(pattern, text, what, flags=re.M):
    """The single match of pattern in text, or an error naming what is missing."""
    found = re.findall(pattern, text, flags)
    if len(found) != 1:
        raise FlowError(f"{what}: {'no' if not found else len(found)} matching lines")
    return found[0]


def violations(route_log, drc_report):
    """The detailed router's last violation count, checked against its DRC report."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", route_log, re.M)
    if not counts:
        raise FlowError("detailed route log: no violation count")
    listed = len(re.findall(r"^violation type:", drc_report, re.M))
    if listed != int(counts[-1]):
        raise FlowError(f"detailed route: log says {counts[-1]} violations, DRC report lists {listed}")
    return int(counts[-1])


def extraction(text):
    """Cells, area and loadless drivers from the extraction session."""
    cells = int(one(r"^cells (\d+)\s*$", text, "extraction: cells"))
    area = float(one(r"^area_um2 (\d+(?:\.\d+)?)\s*$", text, "extraction: area"))
    dangling = int(one(r"^dangling_drivers (\d+)\s*$", text, "extraction: dangling drivers"))
    if cells == 0 or area <= 0:
        raise FlowError(f"extraction: {cells} cells, {area} um2")
    return cells, area, dangling


def timing(text, dangling):
    """Worst setup and hold slack in ns of one corner's report."""
    checks = one(r"^== check_setup\n(.*?)^== end$", text, "timing: check_setup section", re.M | re.S)
    if checks.strip():
        raise FlowError("timing: check_setup: " + " / ".join(checks.strip().splitlines()[:5]))
    unit = one(r"^\s*time 1(ps|ns)\s*$", text, "timing: time unit")
    scale = 1e-3 if unit == "ps" else 1.0
    bare = int(one(r"^Found (\d+) unannotated drivers\.\s*$", text, "timing: annotation"))
    partial = int(one(r"^Found (\d+) partially unannotated drivers\.\s*$", text, "timing: annotation"))
    if bare > dangling or partial:
        raise FlowError(f"timing: {bare} drivers without parasitics ({dangling} drive nothing), {partial} partly")
    slack = {}
    for side in ("max", "min"):
        value = one(rf"^worst slack {side} (\S+)\s*$", text, f"timing: worst slack {side}")
        if not re.fullmatch(r"-?\d+(\.\d+)?", value):
            raise FlowError(f"timing: worst slack {side} reads {value!r}")
        slack[side] = float(value) * scale
    return slack["max"], slack["min"]


def worst(corners):
    """Worst setup and worst hold over the corners, each a (setup, hold) pair."""
    if not corners:
        raise FlowError("timing: no corner")
    return min(c[0] for c in corners), min(c[1] for c in corners)


def run(cmd, cwd, log, what, env=None, script=None):
    if script is not None:
        name = os.path.splitext(log)[0] + ".tcl"
        with open(name, "w") as f:
            f.write(script)
        cmd = cmd + [name]
    with open(log, "w") as out:
        p = subprocess.run(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=env)
    with open(log) as f:
        text = f.read()
    if p.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{what} failed (exit {p.returncode}), see {log}:\n{tail}")
    return text


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise FlowError(f"can't read {path}: {e.strerror}")


def main(argv):
    if len(argv) != 2:
        raise FlowError("usage: flow.py WORK (an empty or new folder)")
    home = os.environ.get("FLOW_HOME")
    if not home or not os.path.isfile(os.path.join(home, "Makefile")):
        raise FlowError(f"FLOW_HOME {home!r} holds no flow")
    work = os.path.abspath(argv[1])
    if os.path.isdir(work) and os.listdir(work):
        raise FlowError(f"{work} is not empty: give a new folder")
    os.makedirs(work, exist_ok=True)
    make = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    run(make + ["route"], work, os.path.join(work, "flow.log"), "the stock flow")
    base = f"asap7/{DESIGN}/base"
    routed = violations(read(f"{work}/logs/{base}/5_2_route.log"), read(f"{work}/reports/{base}/5_route_drc.rpt"))

    names = ["RCX_RULES"] + [f"{c.upper()}_LIB_FILES" for c in CORNERS]
    said = run(make + [f"print-{n}" for n in names], work, os.path.join(work, "vars.log"), "make print")
    value = {n: one(rf"^{n}: (.*)$", said, f"flow setting {n}").split() for n in names}

    env = dict(os.environ, FLOW_ODB=f"{work}/results/{base}/5_route.odb", FLOW_RCX=value["RCX_RULES"][0],
               FLOW_DESIGN=DESIGN, FLOW_SDC=SDC)
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit"], work,
               os.path.join(work, "extract.log"), "extraction", env=env, script=EXTRACT)
    cells, area, dangling = extraction(text)

    slacks = []
    for corner in CORNERS:
        env["FLOW_LIBS"] = " ".join(value[f"{corner.upper()}_LIB_FILES"])
        text = run(["sta", "-no_init", "-no_splash", "-exit"], work,
                   os.path.join(work, f"timing_{corner}.rpt"), f"timing at {corner}", env=env, script=TIMING)
        slacks.append(timing(text, dangling))
        print(f"corner {corner}: setup {slacks[-1][0]:.6f} ns, hold {slacks[-1][1]:.6f} ns")
    setup, hold = worst(slacks)

    print(f"route_violations = {routed}")
    print(f"setup_slack_ns = {setup:.6f}")
    print(f"hold_slack_ns = {hold:.6f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.2f}")
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu in all: {(use.ru_utime + use.ru_stime) / 60:.2f} min")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        sys.exit(1)
