"""Prints the processor time of each bench, summed over its corners and samples, from one sign-off run's logs."""

import re
import sys
from pathlib import Path

folder = Path(sys.argv[1])
runs = sorted(folder.glob("spec/*/*/"))
if not runs:
    sys.exit(f"no bench runs under {folder}/spec")
totals, missing = {}, []
for run in runs:
    bench = run.parent.name
    command, deck = run / "command.log", run / "run.log"
    if command.is_file():
        found = re.findall(r"(?m)^cpu_seconds = ([\d.eE+-]+)", command.read_text(errors="replace"))
    elif deck.is_file():
        found = re.findall(r"(?m)^Total analysis time \(seconds\) = ([\d.eE+-]+)", deck.read_text(errors="replace"))
    else:
        found = []
    if not found:
        missing.append(f"{bench}/{run.name}")
        continue
    totals[bench] = totals.get(bench, 0.0) + float(found[-1])
print("bench CPU time, seconds, all corners and samples:")
for bench, seconds in sorted(totals.items(), key=lambda item: -item[1]):
    print(f"  {bench:<14} {seconds:9.1f}")
print(f"  {'total':<14} {sum(totals.values()):9.1f}")
if missing:
    sys.exit("no CPU time in the logs of " + ", ".join(missing))
