import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMPILED = ROOT / "build" / "logic" / "hwp_control_reset"
FIGURES = ("unknown_in_reset", "unknown_at_release", "done_pulses", "unknown_outputs")


def main():
    if not COMPILED.is_file():
        sys.exit(f"{COMPILED} is missing: run make first")
    done = subprocess.run(["vvp", "-n", str(COMPILED)], capture_output=True, text=True)
    found = dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))
    if done.returncode or any(name not in found for name in FIGURES):
        sys.exit(f"the reset test did not run (vvp exit {done.returncode}):\n{done.stdout}{done.stderr}")
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
