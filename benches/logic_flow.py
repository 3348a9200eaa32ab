import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "hwp_control"

STA_SCRIPT = """read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -group_path_count 5 -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "cells [llength [get_cells *]]"
"""


def fail(message):
    print(f"logic_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, environment):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def flow_variable(make, name, environment):
    output = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True, env=environment)
    match = re.search(rf"^{name}: (\S+)", output.stdout, re.M)
    if output.returncode != 0 or not match:
        fail(f"the flow does not define {name}")
    return match.group(1)


def route_violations(logs, reports):
    # the detailed router's count after its last iteration, and the nets it left breaking antenna rules
    report = reports / "5_route_drc.rpt"
    metrics_file = logs / "5_2_route.json"
    if not (report.is_file() and metrics_file.is_file()):
        fail("the detailed router left no report or metrics")
    listed = len(re.findall(r"^violation type", report.read_text(), re.M))
    metrics = json.loads(metrics_file.read_text())
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    if any(key not in metrics for key in keys):
        fail(f"violation counts missing from {metrics_file}")
    return max(int(metrics[keys[0]]), listed) + int(metrics[keys[1]])


def corner_timing(corner, liberty, results, work):
    script = work / f"sta_{corner}.tcl"
    log = work / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(liberty=liberty, results=results, design=DESIGN, sdc=SDC))
    run(["sta", "-no_init", "-no_splash", "-exit", str(script)], log, os.environ.copy())
    text = log.read_text()
    checks = re.search(r"check_setup begin\n(.*?)check_setup end", text, re.S)
    if checks is None:
        fail(f"check_setup did not run at {corner}, see {log}")
    if checks.group(1).strip():
        fail(f"check_setup at {corner} reports unclocked or unconstrained parts, see {log}")
    setup = re.search(r"^worst slack max (\S+)", text, re.M)
    hold = re.search(r"^worst slack min (\S+)", text, re.M)
    cells = re.search(r"^cells (\d+)", text, re.M)
    if not (setup and hold and cells):
        fail(f"no worst slack at {corner}, see {log}")
    # An unconstrained design reports INF, which is no pass.
    try:
        figures = float(setup.group(1)), float(hold.group(1))
    except ValueError:
        fail(f"unreadable worst slack at {corner}, see {log}")
    if not all(math.isfinite(figure) for figure in figures):
        fail(f"no timed path at {corner}, see {log}")
    return figures[0], figures[1], int(cells.group(1))


def main():
    start = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_flow")).resolve()
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")

    # stock flow, one thread
    # Yosys's abc hangs where TMPDIR is long.
    environment = os.environ.copy()
    environment["TMPDIR"] = "/tmp"
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}"]
    run(make, work / "flow.log", environment)

    base = f"sky130hd/{DESIGN}/base"
    results = orfs / "results" / base
    for name in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not (results / name).is_file():
            fail(f"the flow left no {name}")
    violations = route_violations(orfs / "logs" / base, orfs / "reports" / base)

    # each corner in its own session
    slack = {}
    for corner in ("slow", "fast"):
        liberty = flow_variable(make, f"{corner.upper()}_LIB_FILES", environment)
        slack[corner] = corner_timing(corner, liberty, results, work)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(s[0] for s in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(s[1] for s in slack.values()):.4f}")
    print(f"cells = {slack['slow'][2]}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_seconds = {time.monotonic() - start:.1f}")
    for corner, (setup, hold, _) in slack.items():
        print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns")


if __name__ == "__main__":
    main()
