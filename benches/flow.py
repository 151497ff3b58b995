#!/usr/bin/env python3
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
PLATFORM_LIB = "platforms/ihp-sg13g2/lib"
SLOW_LIB = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "sg13g2_stdcell_fast_1p32V_m40C.lib"
CORNERS = ("slow", "fast")
FLOW_TAIL_LINES = 40


# REPORT PARSING

def route_violations(text):
    """Violations in the detailed router's final DRC report, each a type, sources and box."""
    count = 0
    expected = "violation type:"
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if expected == "violation type:" and stripped.startswith("violation type:"):
            count += 1
            expected = "srcs:"
        elif expected == "srcs:" and stripped.startswith("srcs:"):
            expected = "bbox"
        elif expected == "bbox" and re.match(r"^bbox = \(.*\) on Layer \S+$", stripped):
            expected = "violation type:"
        else:
            raise ValueError(f"unparsed line in the DRC report, {expected} expected: {line!r}")
    if expected != "violation type:":
        raise ValueError("the DRC report ends inside a violation")
    return count


def flow_figures(text):
    """Cells, area, core size and worst setup and hold slack per corner from report.tcl."""
    figures = {}
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("flow "):
            continue
        words = line.split()
        if words[1] == "slack" and len(words) == 5 and words[2] in CORNERS and words[3] in ("setup", "hold"):
            value = float(words[4])
            if not math.isfinite(value) or abs(value) > 1e6:
                raise ValueError(f"no constrained path for {words[3]} at {words[2]}: {line!r}")
            key = (words[2], words[3])
            if key in slacks:
                raise ValueError(f"{words[3]} slack at {words[2]} printed twice")
            slacks[key] = value
        elif words[1] == "cells" and len(words) == 3:
            figures["cells"] = int(words[2])
        elif words[1] == "cell_area_um2" and len(words) == 3:
            figures["cell_area_um2"] = float(words[2])
        elif words[1] == "core_um" and len(words) == 4:
            figures["core_width_um"] = float(words[2])
            figures["core_height_um"] = float(words[3])
        else:
            raise ValueError(f"unparsed report line: {line!r}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise ValueError(f"no {check} slack at {corner}")
        figures[f"slack_{corner}_ns"] = min(slacks[(corner, "setup")], slacks[(corner, "hold")])
        figures[f"setup_{corner}_ns"] = slacks[(corner, "setup")]
        figures[f"hold_{corner}_ns"] = slacks[(corner, "hold")]
    for key in ("cells", "cell_area_um2", "core_width_um"):
        if key not in figures:
            raise ValueError(f"report has no {key}")
    return figures


# FLOW

def run(command, log, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        lines = log.read_text(errors="replace").splitlines()
        print("\n".join(lines[-FLOW_TAIL_LINES:]))
        raise RuntimeError(f"{command[0]} exited with {result.returncode} (log {log})")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    work = folder / "orfs"
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("FLOW_HOME is not set")
        return 1
    start = time.time()
    env = dict(os.environ, FLOW_CORES="1")
    try:
        run([str(ROOT / "flow/run.sh"), str(work), "finish"], folder / "flow.log", env)
        results = work / "results/ihp-sg13g2/pll_logic/base"
        reports = work / "reports/ihp-sg13g2/pll_logic/base"
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise RuntimeError(f"the flow wrote no {name}")
        drc = reports / "5_route_drc.rpt"
        if not drc.is_file():
            raise RuntimeError("the flow wrote no detailed route DRC report")
        violations = route_violations(drc.read_text())
        env.update(RESULTS_DIR=str(results), PHEASANT_SDC=str(ROOT / "flow/constraint.sdc"),
                   SLOW_LIB=f"{flow_home}/{PLATFORM_LIB}/{SLOW_LIB}",
                   FAST_LIB=f"{flow_home}/{PLATFORM_LIB}/{FAST_LIB}")
        report_log = folder / "report.log"
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow/report.tcl")], report_log, env)
        figures = flow_figures(report_log.read_text())
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"flow bench failed: {problem}")
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cells = {figures['cells']}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.0f}")
    print(f"core_width_um = {figures['core_width_um']:.1f}")
    print(f"core_height_um = {figures['core_height_um']:.1f}")
    for corner in CORNERS:
        print(f"setup_{corner}_ns = {figures[f'setup_{corner}_ns']:.3f}")
        print(f"hold_{corner}_ns = {figures[f'hold_{corner}_ns']:.3f}")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.3f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.3f}")
    print(f"wall_s = {time.time() - start:.0f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
