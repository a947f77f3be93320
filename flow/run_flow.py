#!/usr/bin/env python3
"""The sequencer through the stock ORFS flow (ihp-sg13g2): setup and hold slack and route violations."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "khabit_sequencer"
VARIANT = "base"
THREADS = 2


class FlowError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing flow output: {path}")
    return path.read_text(errors="replace")


def read_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as err:
        raise FlowError(f"{path}: not JSON ({err})") from err
    if key not in metrics:
        raise FlowError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} = {value!r} is not a finite number")
    return value


def section(report, title, path):
    """The lines of one 'finish TITLE' section of a report_metrics report."""
    match = re.search(r"^finish " + re.escape(title) + r"\n-+\n(.*?)(?=^=====|\Z)", report, re.M | re.S)
    if not match:
        raise FlowError(f"{path}: no section 'finish {title}'")
    return match.group(1)


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point to the ORFS flow folder")
    # a fresh run: make would otherwise keep stages from an older configuration
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / sub, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"KHABIT_ROOT={ROOT}",
        f"NUM_CORES={THREADS}", "finish",
    ]
    env = dict(os.environ, NUM_CORES=str(THREADS), OMP_NUM_THREADS=str(THREADS))
    with open(log, "w") as out:
        out.write(" ".join(command) + "\n")
        out.flush()
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "a") as out:
        out.write(f"flow CPU time: {(used.ru_utime + used.ru_stime) / 60:.1f} min (user and system, all stages)\n")
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"the flow failed (make exited {result.returncode}); see {log}")


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT

    # the final report timed both corners, with the 5 % derates in force
    final_log = read_text(logs / "6_report.log")
    for corner in ("slow", "fast"):
        if not re.search(rf"read_liberty -corner {corner} \S+", final_log):
            raise FlowError(f"{logs / '6_report.log'}: the {corner} corner's Liberty was not read")
    sdc = read_text(results / "6_final.sdc")
    for side, factor in (("early", 0.95), ("late", 1.05)):
        found = [float(v) for v in re.findall(rf"^set_timing_derate -{side} (\S+)\s*$", sdc, re.M)]
        if not found or any(abs(v - factor) > 1e-6 for v in found):
            raise FlowError(f"{results / '6_final.sdc'}: no {side} derate of {factor} on cells and nets")

    report_path = reports / "6_finish.rpt"
    report = read_text(report_path)
    setup = read_metric(logs / "6_report.json", "finish__timing__setup__ws")
    hold = read_metric(logs / "6_report.json", "finish__timing__hold__ws")

    text = section(report, "report_worst_slack", report_path)
    match = re.search(r"^worst slack max (\S+)$", text, re.M)
    if not match:
        raise FlowError(f"{report_path}: no 'worst slack max' line")
    if abs(float(match.group(1)) - setup) > 0.006:
        raise FlowError(f"{report_path}: worst slack max {match.group(1)} against the metric {setup}")

    # one min-delay path for each path group (clk, asynchronous): the least slack is the worst
    text = section(report, "report_checks -path_delay min", report_path)
    slacks = [float(v) for v in re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$", text, re.M)]
    if not slacks:
        raise FlowError(f"{report_path}: no slack line in the min-delay paths")
    if abs(min(slacks) - hold) > 0.006:
        raise FlowError(f"{report_path}: min path slack {min(slacks)} against the metric {hold}")

    violations = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read_text(logs / "5_2_route.log"))
    if not counts:
        raise FlowError(f"{logs / '5_2_route.log'}: no 'Number of violations' line")
    if int(counts[-1]) != violations:
        raise FlowError(f"5_2_route.log ends with {counts[-1]} violations, its metric says {violations}")
    if violations != int(violations) or violations < 0:
        raise FlowError(f"route violations {violations} is not a count")

    return setup, hold, int(violations)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        run_flow(work)
        setup, hold, violations = figures(work)
    except FlowError as err:
        sys.stderr.write(f"flow: {err}\n")
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
