import collections
import os
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import decimator, modulator, sensor  # noqa: E402
from model.decimator import half_period  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COMPILED = ROOT / "build" / "logic" / "hwp_control_bench"
# conversions in order, (MODE, mu): every balance in both modes, and each change of mode in both directions
PLAN = [(0, 0.37), (1, 0.37), (1, 0.45), (0, 0.45), (0, 0.5), (1, 0.5), (1, 0.55), (0, 0.55), (0, 0.62), (1, 0.62),
        (0, 0.5), (1, 0.45)]
ABORTED = 10  # EN falls in this conversion's window ABORT_WINDOW and stays low for ABORT_CYCLES
ABORT_WINDOW = 100
ABORT_CYCLES = 20
TAIL_CYCLES = decimator.RESET_CYCLES  # from the last DONE's cycle, up to the step 11 that starts the next conversion
SHOWN = 10  # failures described in full


def bitstream(mode, mu):
    """The model's decisions BS(1..N) with steps that balance at mu: step_60 = -0.2 mu, step_120 = 0.2 (1 - mu)."""
    parameters = modulator.Parameters(step_60=-0.2 * mu, step_120=0.2 * (1 - mu))
    return modulator.run(parameters, decimator.WINDOWS[mode]).bits


def plan_run(streams):
    """Stimulus a drive cycle, and the outputs that the sequence model expects, from RST_N's release.

    MODE changes twice in each conversion, to the other mode at a quarter of it and to the next conversion's at
    half, and must take effect only at the next conversion. Returns the stimulus, each window as (conversion,
    window, cycle, CHOP's first step), each output's expected (half period, value) changes, each written result as
    (DONE's rise, DATA, conversion), and each conversion as (conversion, N, windows run).
    """
    model = decimator.Sequence()
    stimulus, windows, expected, results, lengths = [], [], collections.defaultdict(list), [], []
    previous, abort_end, last_done = None, None, None
    cycle = 0
    while last_done is None or cycle < last_done + TAIL_CYCLES:
        current = model.started - 1
        # the decision registered in step 2 of this cycle is the comparator's after the previous cycle's window
        decision = streams[previous[0]][previous[1] - 1] if previous else None
        start = 4 if model.window > 1 and not decision else 2
        if model.running:
            expected["drv"] += [(half_period(cycle, 0), 1), (half_period(cycle, 6), 0)]
            expected["chop"] += [(half_period(cycle, start), 1), (half_period(cycle, start + 6), 0)]
        if model.window == 1:
            lengths.append([current, model.windows, 0])
        if model.window:
            windows.append((current, model.window, cycle, start))
            lengths[-1][2] = model.window

        # EN and MODE for this cycle's step 11
        mode = PLAN[min(model.started, len(PLAN) - 1)][0]
        if model.state == "convert":
            quarter = model.windows // 4
            if model.window < quarter:
                mode = PLAN[current][0]
            elif model.window < 2 * quarter:
                mode = 1 - PLAN[current][0]
        if current == ABORTED and model.window == ABORT_WINDOW:
            abort_end = cycle + ABORT_CYCLES
        enable = 0 if abort_end is not None and cycle < abort_end else 1
        stimulus.append(f"{enable}{mode}{'x' if decision is None else decision}")

        previous = (current, model.window) if model.window else None
        was_reset = model.rst
        if model.edge(enable, mode):
            results.append((half_period(cycle + 1, 0), decimator.sinc2(sensor.references(streams[current])),
                            current))
            expected["data"].append((half_period(cycle, 11), results[-1][1]))
            expected["done"] += [(half_period(cycle + 1, 0), 1), (half_period(cycle + 1, 1), 0)]
            if current == len(PLAN) - 1:
                last_done = cycle + 1
        if model.rst != was_reset:
            expected["rst"].append((half_period(cycle, 11, falling=was_reset), int(model.rst)))
        cycle += 1
    return stimulus, windows, expected, results, lengths


def simulate(stimulus, folder):
    """Runs the compiled bench on the stimulus; returns each output's (half period, value) changes."""
    if not COMPILED.is_file():
        sys.exit(f"{COMPILED} is missing: run make first")
    (folder / "stimulus.mem").write_text("\n".join(stimulus) + "\n")
    done = subprocess.run(["vvp", "-n", str(COMPILED), f"+cycles={len(stimulus)}", "+stimulus=stimulus.mem",
                           "+events=events.txt"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode or not (folder / "events.txt").is_file():
        sys.exit(f"the logic bench did not run (vvp exit {done.returncode}): see {folder / 'vvp.log'}")
    observed = collections.defaultdict(list)
    for line in (folder / "events.txt").read_text().split("\n"):
        if line:
            half, name, value = line.split()
            observed[name].append((int(half), value))
    if set(observed) != {"drv", "chop", "rst", "done", "data"}:
        sys.exit(f"the logic bench wrote {sorted(observed)} only: see {folder / 'vvp.log'}")
    return observed


def as_text(changes):
    """Expected changes in the form that the bench writes."""
    return [(half, str(value)) for half, value in changes]


def level_at(changes, half):
    """The value after the last change at or before a half period."""
    value = None
    for time, text in changes:
        if time > half:
            break
        value = text
    return value


def high_intervals(changes):
    """(rise, fall) of each high pulse, from the level at the release; fall is None for one still high."""
    pulses, rise = [], 0 if changes[0][1] == "1" else None
    for half, value in changes[1:]:
        if value == "1" and rise is None:
            rise = half
        elif value == "0" and rise is not None:
            pulses.append((rise, half))
            rise = None
    return pulses + ([(rise, None)] if rise is not None else [])


class Checks:
    def __init__(self):
        self.made, self.failed, self.notes = collections.Counter(), collections.Counter(), []

    def check(self, kind, passed, note):
        self.made[kind] += 1
        if not passed:
            self.failed[kind] += 1
            self.notes.append(f"{kind}: {note}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_"))
    streams = [bitstream(mode, mu) for mode, mu in PLAN]
    stimulus, windows, expected, results, lengths = plan_run(streams)
    observed = simulate(stimulus, folder)
    checks = Checks()
    changes = {name: [(half, value) for half, value in values[1:]] for name, values in observed.items()}
    rises = {name: [half for half, value in changes[name] if value == "1"] for name in ("drv", "chop", "rst", "done")}

    # DATA at each DONE, and no change of DATA but the writes
    for half, result, conversion in results:
        value = level_at(observed["data"], half)
        checks.check("data", value == f"{result:06x}",
                     f"conversion {conversion}: DATA {value} at DONE, model {result:06x}")
    written = {half for half, _ in expected["data"]}
    for half, value in changes["data"]:
        checks.check("data", half in written, f"DATA changed to {value} at half period {half}, not at a write")

    # DONE one CLK period, once a conversion
    checks.check("done", changes["done"] == as_text(expected["done"]),
                 f"DONE changed at {changes['done'][:6]}, model {expected['done'][:6]}")
    checks.check("done", len(rises["done"]) == len(results),
                 f"{len(rises['done'])} DONE pulses for {len(results)} conversions")

    # RST and the drive before each first window
    # A conversion that starts with the drive parked (after power-up or an abort) has six whole drive cycles in a
    # row before its first window, all under RST: the wait's last three and RESET's three after power-up, RESET's
    # six after EN rises. One that follows a whole conversion has RESET's three.
    pulses = high_intervals(observed["rst"])
    firsts = [cycle for _, window, cycle, _ in windows if window == 1]
    drv = set(rises["drv"])
    checks.check("rst", changes["rst"] == as_text(expected["rst"]),
                 f"RST changed at {changes['rst'][:6]}, model {expected['rst'][:6]}")
    for index, first in enumerate(firsts):
        parked = index == 0 or lengths[index - 1][2] < lengths[index - 1][1]
        held = decimator.PARKED_CYCLES if parked else decimator.RESET_CYCLES
        rise, fall = pulses[index] if index < len(pulses) else (None, None)
        inside = [half for half in rises["drv"] if rise is not None and rise < half < (fall or rise)]
        wanted = [half_period(first - back, 0) for back in range(held, 0, -1)]
        checks.check("rst", fall == half_period(first - 1, 11, falling=True),
                     f"conversion {index}: RST fell at {fall}, model {half_period(first - 1, 11, falling=True)}")
        ahead = next(back for back in range(first + 1) if half_period(first - back - 1, 0) not in drv)
        checks.check("drive", inside == wanted and (ahead == held if parked else ahead > decimator.PARKED_CYCLES),
                     f"conversion {index}{' from a parked drive' if parked else ''}: DRV rising at {inside} under "
                     f"RST and {ahead} drive cycles in a row before the first window, model {wanted}")

    # CHOP follows the model's decision in each window
    chop = set(rises["chop"])
    for conversion, window, cycle, start in windows:
        checks.check("chop", half_period(cycle, 0) in drv and half_period(cycle, start) in chop,
                     f"conversion {conversion} window {window}: no DRV rise with CHOP rising in step {start}")
    checks.check("chop", changes["drv"] == as_text(expected["drv"]) and changes["chop"] == as_text(expected["chop"]),
                 "DRV or CHOP changed outside the model's drive cycles")

    # MODE: each conversion's length is the one that MODE set at its start
    for index, (conversion, length, ran) in enumerate(lengths):
        fall = pulses[index][1] if index < len(pulses) else None
        end = pulses[index + 1][0] if index + 1 < len(pulses) else float("inf")
        counted = len([half for half in rises["drv"] if fall is not None and fall < half < end])
        checks.check("mode", counted == ran,
                     f"conversion {conversion}: {counted} windows, model {ran} of {length}")

    for note in checks.notes[:SHOWN]:
        print(f"failed {note}")
    for kind in ("data", "done", "rst", "drive", "chop", "mode"):
        print(f"{kind}_checks = {checks.made[kind]}")
        print(f"{kind}_failures = {checks.failed[kind]}")
    print(f"conversions = {len(results)}")
    print(f"aborted = {len(lengths) - len(results)}")
    print(f"cycles = {len(stimulus)}")
    print(f"checks = {sum(checks.made.values())}")
    print(f"failures = {sum(checks.failed.values())}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
