"""Table of the crossed-corner runs: each judged figure against the limit of its locked row, failures included."""

import hashlib
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
FIGURE = re.compile(r"^(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def configuration(path, found=None):
    """Corners, benches and rows of a configuration and everything it includes."""
    found = found or {"corner": [], "bench": [], "spec": []}
    data = tomllib.loads((ROOT / path).read_text())
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        configuration(name, found)
    for key in found:
        found[key] += data.get(key, [])
    return found


def results(logs, benches, corners):
    """Per bench and corner, the printed figures or the failure that signoff reported."""
    line = re.compile(rf"^({'|'.join(benches)}) ({'|'.join(corners)}): (.*)$")
    found = {}
    for log in logs:
        for text in Path(log).read_text(errors="replace").splitlines():
            match = line.match(text)
            if not match:
                continue
            bench, corner, rest = match.groups()
            pairs = [FIGURE.match(item) for item in rest.split(", ")]
            if all(pairs):
                found[bench, corner] = {pair[1]: float(pair[2]) for pair in pairs}
            else:
                found[bench, corner] = rest
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def meets(row, value):
    # a lone max met only by a negative figure fails, as in signoff
    if "max" in row and "min" not in row and value < 0:
        return False
    return row.get("min", value) <= value <= row.get("max", value)


def run_name(command):
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "cells", "benches"],
                             capture_output=True, text=True).stdout.split("\n")
    changed = sorted(line[3:] for line in changed if line.strip())
    text = f"Made by `{command}` on commit {commit}"
    if not changed:
        return text + "."
    cells = [name for name in changed if name.startswith("cells/") and (ROOT / name).is_file()]
    sums = ", ".join(f"{name} {hashlib.md5((ROOT / name).read_bytes()).hexdigest()}" for name in cells)
    return text + f", with uncommitted changes to {', '.join(changed)}" + (f" (md5: {sums})." if sums else ".")


def main():
    # the run's name is taken when it starts, since the cells keep changing under a long run
    if len(sys.argv) == 3 and sys.argv[1] == "--name":
        print(run_name(sys.argv[2]))
        return
    if len(sys.argv) < 4:
        sys.exit("usage: table.py --name COMMAND, or table.py CONFIG NAME_FILE LOG...")
    config, name, logs = sys.argv[1], Path(sys.argv[2]).read_text().strip(), sys.argv[3:]
    found = configuration(config)
    # the crossed corners are the configuration's own; the included ones are the locked corners
    corners = [corner["name"] for corner in tomllib.loads((ROOT / config).read_text()).get("corner", [])]
    benches = [bench["name"] for bench in found["bench"]]
    runs = results(logs, benches, corners)

    # rows by figure; a row held at named corners only gives way to one held everywhere
    rows = {}
    for row in found["spec"]:
        if row.get("samples") or row.get("stretch"):
            continue
        rows.setdefault(row["figure"], []).append(row)
    for figure, candidates in rows.items():
        everywhere = [row for row in candidates if "corners" not in row]
        rows[figure] = everywhere[:1] or candidates[:1]

    lines = [name, "",
             "| Bench | Corner | Figure | Value | Unit | Row | Limit | Met |", "|---|---|---|---|---|---|---|---|"]
    others = ["| Bench | Corner | Other figures |", "|---|---|---|"]
    failures = 0
    for bench in [bench for bench in benches if any(key[0] == bench for key in runs)]:
        judged = {figure.split(".", 1)[1]: row[0] for figure, row in rows.items() if figure.split(".")[0] == bench}
        for corner in corners:
            if (bench, corner) not in runs:
                lines.append(f"| {bench} | {corner} | | not run | | | | |")
                continue
            result = runs[bench, corner]
            if isinstance(result, str):
                failures += 1
                reason = result.replace("|", "/")
                lines.append(f"| {bench} | {corner} | | failed: {reason} | | | | no |")
                continue
            for name, row in judged.items():
                row_name = row["name"] + (f" (locked at {', '.join(row['corners'])} only)" if "corners" in row else "")
                if name not in result:
                    failures += 1
                    lines.append(f"| {bench} | {corner} | {name} | not printed | {row.get('unit', '')} | {row_name} "
                                 f"| {limit_text(row)} | no |")
                    continue
                met = meets(row, result[name])
                failures += not met
                lines.append(f"| {bench} | {corner} | {name} | {result[name]:g} | {row.get('unit', '')} | {row_name} "
                             f"| {limit_text(row)} | {'yes' if met else 'no'} |")
            rest = ", ".join(f"{name} {value:g}" for name, value in result.items() if name not in judged)
            others.append(f"| {bench} | {corner} | {rest} |")
    print("\n".join(lines + [""] + others))
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
