import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun  # noqa: E402
from benches.modulator import STEP, crossings  # noqa: E402
from model import rawfile  # noqa: E402

EDGE = 0.2e-9
RESET_EDGE = 36.5  # RST falls here, in CLK periods: the falling edge in step 11 of the third cycle, as the control does
WINDOWS = 20
RIPPLE_START = 5e-6
DELAYS = (0.0, 12.5e-9, 25e-9, 37.5e-9)
GROUND_PHASES = (1, -1)
NULL_LIMIT = 0.002


def logic_wave(high):
    """PWL points of a logic signal that is high over the CLK steps for which high(index) holds."""
    points, level = [(0.0, 0.0)], 0
    for index in range(int(RESET_EDGE) + 12 * WINDOWS + 6):
        wanted = int(high(index))
        if wanted != level:
            time = index * STEP + 0.3e-9
            points += [(time, level), (time + EDGE, wanted)]
            level = wanted
    return " ".join(f"{time:.10e} {'{vdd}' if value else 0}" for time, value in points)


def cycle_step(index):
    return (index - 1) // 12, (index - 1) % 12


def drive(index):
    return index >= 1 and cycle_step(index)[1] <= 5


def reference(index):
    cycle, step = cycle_step(index)
    start = 2 if cycle % 2 == 0 else 4
    return index >= 1 and start <= step <= start + 5


def cases():
    """The ripple cases this run measures: all eight with HWP_PSR_CASES=all, else delay 0 with ground in phase."""
    every = [(delay, phase) for phase in GROUND_PHASES for delay in DELAYS]
    chosen = os.environ.get("HWP_PSR_CASES", "one")
    if chosen not in ("one", "all"):
        sys.exit(f"HWP_PSR_CASES is {chosen!r}, not one or all")
    return every if chosen == "all" else every[:1]


def body(folder, index, delay, phase, repeat):
    """One deck: a clean copy and a rippled copy of hwp_core, run clean, rippled and, with mismatch, clean again."""
    lines = [".param tstep=166.6667n ripple=0", ".options reltol=1e-4 klu",
             "vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5*tstep-0.2n} {tstep})",
             "xclock clock_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4",
             "vbench vdd_bench 0 {vdd}",
             f"vdrive drv 0 pwl({logic_wave(drive)})",
             f"vreference chop 0 pwl({logic_wave(reference)})",
             f"vreset rst 0 pwl(0 {{vdd}} {RESET_EDGE * STEP:.10e} {{vdd}} {RESET_EDGE * STEP + EDGE:.10e} 0)"]
    saved = []
    for name in ("clean", "rippled"):
        lines.append(f"vsupply_{name} source_{name} 0 {{vdd}}")
        if name == "clean":
            lines += [f"rsupply_{name} source_{name} vdd_{name} 0.5", f"vground_{name} vss_{name} 0 0"]
        else:
            # 100 mV peak to peak on VDD and 50 mV on ground, square at 20 MHz with 1 ns edges
            start = RIPPLE_START + delay
            lines += [f"vripple_{name} vdd_{name} ripple_{name} pulse({{-0.05*ripple}} {{0.05*ripple}} {start:.10e} 1n 1n 24n 50n)",
                      f"rsupply_{name} source_{name} ripple_{name} 0.5",
                      f"vground_{name} vss_{name} 0 pulse({{-0.025*ripple*{phase}}} {{0.025*ripple*{phase}}} {start:.10e} 1n 1n 24n 50n)"]
        lines.append(f"x{name} vdd_{name} vss_{name} clk drv chop rst v1p_{name} v1n_{name} psr_copy")
        saved += [f"v(v1p_{name})", f"v(v1n_{name})", f"v(x{name}.xcore.drvp)", f"v(x{name}.xcore.chopp)", f"v(vss_{name})"]
    lines.append(".save " + " ".join(saved))
    end = (RESET_EDGE + 12 * WINDOWS + 3) * STEP
    run = f"tran 1n {end:.10e} 0 5n"
    lines += [".control", "set num_threads=1", run, f"write clean{index}.raw", "alterparam ripple=1", "reset", run,
              f"write ripple{index}.raw"]
    if repeat:
        lines += ["alterparam ripple=0", "reset", run, f"write repeat{index}.raw"]
    lines += ["rusage time", ".endc"]
    path = Path(folder) / f"psr_body{index}.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def window_means(record, names):
    moments = (RESET_EDGE + 12 * np.arange(WINDOWS + 1)) * STEP
    means, steps = {}, {}
    for name in names:
        v1 = np.interp(moments, record["time"], record[f"v(v1p_{name})"] - record[f"v(v1n_{name})"])
        means[name] = (v1[-1] - v1[0]) / WINDOWS
        change = np.diff(v1)
        # windows 1, 3, 5 fall in even cycles after RST; the reference alternates from cycle to cycle
        steps[name] = (change[0::2].mean(), change[1::2].mean())
    return means, steps


def skew(record, name, vdd):
    """Mean delay from each DRVP rise to the following CHOPP edges, after the ripple started."""
    drive_edges = crossings(record["time"], record[f"v(x{name}.xcore.drvp)"] - record[f"v(vss_{name})"], vdd / 2, True)
    chop_edges = crossings(record["time"], record[f"v(x{name}.xcore.chopp)"] - record[f"v(vss_{name})"], vdd / 2, True)
    drive_edges = drive_edges[drive_edges > RIPPLE_START + 50e-9]
    delays = [chop_edges[chop_edges > edge][0] - edge for edge in drive_edges[:-1] if (chop_edges > edge).any()]
    return np.array(delays)


def main():
    signoff = spicerun.environment()
    folder, vdd = Path(signoff["dir"]), float(signoff["vdd"])
    mismatch = bool(os.environ.get("SIGNOFF_SEED"))
    chosen = cases()
    decks = [spicerun.write_deck(folder, f"psr{index}", [], levels=("hwp_core",),
                                 extra=[spicerun.ROOT / "benches/psr/copy.cir", body(folder, index, delay, phase, mismatch)])
             for index, (delay, phase) in enumerate(chosen)]
    running = [spicerun.start(deck) for deck in decks]
    for process, deck in zip(running, decks):
        spicerun.finish(process, deck)

    shifts, nulls, skews = [], [], []
    for index, (delay, phase) in enumerate(chosen):
        runs = {run: window_means(rawfile.read(folder / f"{run}{index}.raw"), ("clean", "rippled"))
                for run in ("clean", "ripple", "repeat")[: 2 + mismatch]}
        # charge per cycle in bridge phase: d(mean)/d(theta) = |step_60 - step_120| cos 30 per radian
        step_a, step_b = runs["clean"][1]["clean"]
        per_degree = abs(step_a - step_b) * np.cos(np.radians(30)) * np.pi / 180
        difference = {run: (means["rippled"] - means["clean"]) / per_degree for run, (means, _) in runs.items()}
        shifts.append(difference["ripple"] - difference["clean"])
        nulls.append(abs(difference["repeat"] - difference["clean"]) if mismatch else abs(difference["clean"]))
        rippled = rawfile.read(folder / f"ripple{index}.raw")
        skews.append(skew(rippled, "rippled", vdd).mean() - skew(rippled, "clean", vdd).mean())
        print(f"case{index}: delay {delay * 1e9:.1f} ns, ground {'in phase' if phase > 0 else 'in antiphase'}, "
              f"shift {shifts[-1]:.5f} deg, null {nulls[-1]:.6f} deg, skew change {skews[-1] * 1e12:.2f} ps")

    # The row's figure is the worst of all eight cases; a run of fewer prints its own name.
    worst = int(np.argmax(np.abs(shifts)))
    figure = "shift_deg" if len(chosen) == len(DELAYS) * len(GROUND_PHASES) else "shift_one_case_deg"
    print(f"{figure} = {abs(shifts[worst]):.5f}")
    print(f"null_deg = {max(nulls):.6f}")
    print(f"skew_change_ps = {max(np.abs(skews)) * 1e12:.2f}")
    print(f"sensitivity_mv_per_deg = {per_degree * 1e3:.4f}")
    spicerun.print_cpu_time()
    if max(nulls) > NULL_LIMIT:
        sys.exit(f"the null case reads {max(nulls):.6f} deg, above {NULL_LIMIT} deg: the shift is below what this deck resolves")

if __name__ == "__main__":
    main()
