import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun  # noqa: E402
from model import modulator, rawfile  # noqa: E402

STEP = spicerun.STEP
EDGE = 0.2e-9
RESET_CYCLES = 3
CALIBRATION = (0, 0, 0, 1, 1, 1)  # windows with the 120 degree reference
KICK_CYCLES = 3
KICK = 0.1  # volts on each op-amp input, opposite in the two copies
WINDOWS = 8
CINT = 30e-12  # design value of each integrating capacitor
PUMP = 2e-6  # bench current that charges int1 before the exchange
SETTLED = 1.5e-6  # after the sample, where the op-amp counts as settled


def levels(changes, level=0):
    """PWL of a logic level that starts at level and takes each (time, high) of changes in turn."""
    points = [(0.0, level)]
    for time, high in changes:
        if int(high) != level:
            points += [(time, level), (time + EDGE, int(high))]
            level = int(high)
    return " ".join(f"{time:.10e} {'{vdd}' if value else 0}" for time, value in points)


def copy(name, kick=0):
    """One core with the kit-cell drivers that hwp_drive and hwp_top give it, and int2's load on its outputs.

    A kick (volts, with its end time) unbalances the op-amp's inputs before the reset, so that copies kicked in
    opposite directions enter the reset from opposite rails.
    """
    lines = [f"xloadota2_{name} iota2_{name} iota2_{name} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 "
             "pd=16.58 ps=16.58",
             f"xdrvb_{name} drv 0 0 vdd vdd drvb_{name} sky130_fd_sc_hd__inv_2",
             f"xdrvp_{name} drvb_{name} 0 0 vdd vdd drvp_{name} sky130_fd_sc_hd__inv_16",
             f"xdrvn_{name} drv 0 0 vdd vdd drvn_{name} sky130_fd_sc_hd__inv_16",
             f"xchopb_{name} chop 0 0 vdd vdd chopb_{name} sky130_fd_sc_hd__inv_2",
             f"xchopp_{name} chopb_{name} 0 0 vdd vdd chopp_{name} sky130_fd_sc_hd__inv_8",
             f"xchopn_{name} chop 0 0 vdd vdd chopn_{name} sky130_fd_sc_hd__inv_8",
             f"xrst_{name} rst 0 0 vdd vdd reset_{name} sky130_fd_sc_hd__buf_2",
             f"xrstb_{name} reset_{name} 0 0 vdd vdd reset_b_{name} sky130_fd_sc_hd__inv_2",
             f"xcore_{name} vdd 0 drvp_{name} drvn_{name} chopp_{name} chopn_{name} reset_{name} reset_b_{name} "
             f"vgp_{name} vgn_{name} inp_{name} inn_{name} v1p_{name} v1n_{name} vcm_in_{name} vcm_out_{name} "
             f"iota2_{name} hwp_core",
             # int2's sampling and feed-forward capacitors
             f"cload_p_{name} v1p_{name} 0 0.8p", f"cload_n_{name} v1n_{name} 0 0.8p"]
    if kick:
        volts, end = kick
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"vkick{side}_{name} vg{side}_{name} in{side}_{name} "
                         f"pwl(0 {sign * volts} {end:.10e} {sign * volts} {end + 1e-9:.10e} 0)")
    else:
        lines += [f"vjoinp_{name} vgp_{name} inp_{name} 0", f"vjoinn_{name} vgn_{name} inn_{name} 0"]
    return lines


def simulate(folder, name, circuit, drive, reference, reset, end, saved):
    lines = [".param tstep=166.6667n", ".options reltol=1e-4 klu", "vsupply vdd 0 {vdd}",
             f"vdrive drv 0 pwl({drive})", f"vreference chop 0 pwl({reference})", f"vreset rst 0 pwl({reset})"]
    lines += circuit
    lines += [".save " + " ".join(saved), ".control", "set num_threads=1", f"tran 1n {end:.10e} 0 5n",
              f"write {name}.raw", "rusage time", ".endc"]
    body = Path(folder) / f"{name}_body.cir"
    body.write_text("\n".join(lines) + "\n")
    deck = spicerun.write_deck(folder, name, [], levels=(), extra=[body])
    spicerun.finish(spicerun.start(deck), deck)
    return rawfile.read(Path(folder) / f"{name}.raw")


def waves(cycles, used, first):
    """Drive and reference PWL for cycles; cycles from first on take used's references, earlier ones 60 degrees."""
    drive, reference = [], []
    for index in range(1, 12 * cycles + 1):
        cycle, step = spicerun.cycle_step(index)
        start = 4 if first <= cycle < first + len(used) and used[cycle - first] else 2
        time = index * STEP + 0.3e-9
        drive.append((time, step <= 5))
        reference.append((time, start <= step <= start + 5))
    return levels(drive), levels(reference)


def differential(record, name, moments, node="v1"):
    return np.interp(moments, record["time"], record[f"v({node}p_{name})"] - record[f"v({node}n_{name})"])


def calibrate(folder):
    """int1 steps of the two references at this corner, from one core after its reset."""
    release = (RESET_CYCLES * 12 + 0.5) * STEP
    drive, reference = waves(RESET_CYCLES + len(CALIBRATION) + 1, CALIBRATION, RESET_CYCLES)
    reset = levels([(release, 0)], level=1)
    end = release + (12 * len(CALIBRATION) + 1) * STEP
    record = simulate(folder, "calibration", copy("c"), drive, reference, reset, end, ["v(v1p_c)", "v(v1n_c)"])
    steps = np.diff(differential(record, "c", release + 12 * STEP * np.arange(len(CALIBRATION) + 1)))
    used = np.array(CALIBRATION)
    return steps[used == 0].mean(), steps[used == 1].mean()


def reset_difference(folder, used):
    """Difference of the mean charge per cycle between two copies kicked to opposite rails and reset together.

    Single windows differ more than the mean where the copies' settling at the sample differs; that part returns
    in the next window and is printed apart.
    """
    kick_end = (KICK_CYCLES * 12 + 1) * STEP + 0.3e-9
    release = ((KICK_CYCLES + RESET_CYCLES) * 12 + 0.5) * STEP
    end = release + (12 * WINDOWS + 1) * STEP
    drive, reference = waves(KICK_CYCLES + RESET_CYCLES + WINDOWS + 1, used, KICK_CYCLES + RESET_CYCLES)
    reset = levels([(kick_end, 1), (release, 0)])
    lines = copy("a", (KICK, kick_end)) + copy("b", (-KICK, kick_end))
    record = simulate(folder, "reset", lines, drive, reference, reset, end,
                      [f"v(v1{side}_{name})" for name in "ab" for side in "pn"])
    before = {name: differential(record, name, [kick_end])[0] for name in "ab"}
    if abs(before["a"] - before["b"]) < 0.2:
        sys.exit(f"the kick left the copies only {abs(before['a'] - before['b']):.3f} V apart before the reset")
    moments = release + 12 * STEP * np.arange(WINDOWS + 1)
    # charge per cycle on one integrating capacitor: each side carries half of the differential step
    charge = {name: np.diff(differential(record, name, moments)) * CINT / 2 for name in "ab"}
    difference = charge["a"] - charge["b"]
    print(f"reset_apart_before_v = {abs(before['a'] - before['b']):.4f}")
    print(f"reset_largest_window_fc = {np.abs(difference).max() * 1e15:.4f}")
    return abs(difference.mean())


def settling(folder, target):
    """One core charged to target, then its integrating capacitors exchanged as by the 120 degree reference.

    Returns the virtual grounds' error at the sampling instant and the part of v1 that the bridge still owes then.
    """
    release = (RESET_CYCLES * 12 + 0.5) * STEP
    pump = target * CINT / (2 * PUMP)
    # the reference falls at a falling CLK edge, as hwp_drive retimes it, and int1 is sampled a step later
    edge = (round((release + pump + 2e-6) / STEP) + 0.5) * STEP
    sample = edge + STEP
    end = sample + SETTLED + 0.1e-6
    reset = levels([(release, 0)], level=1)
    reference = levels([(STEP + 0.3e-9, 1), (edge, 0)])
    lines = copy("s") + [
        f"ipump_p 0 vgp_s pwl(0 0 {release + 20e-9:.10e} 0 {release + 21e-9:.10e} {PUMP} "
        f"{release + 21e-9 + pump:.10e} {PUMP} {release + 22e-9 + pump:.10e} 0)",
        f"ipump_n vgn_s 0 pwl(0 0 {release + 20e-9:.10e} 0 {release + 21e-9:.10e} {PUMP} "
        f"{release + 21e-9 + pump:.10e} {PUMP} {release + 22e-9 + pump:.10e} 0)"]
    record = simulate(folder, "settling", lines, "0 0", reference, reset, end,
                      ["v(v1p_s)", "v(v1n_s)", "v(vgp_s)", "v(vgn_s)"])
    moments = [edge - 10e-9, sample, sample + SETTLED]
    v1 = differential(record, "s", moments)
    ground = differential(record, "s", moments, node="vg")
    print(f"settling_v1_before_v = {v1[0]:.4f}")
    print(f"settling_bridge_owes_mv = {abs((v1[1] - v1[2]) - (ground[1] - ground[2])) * 1e3:.3f}")
    return abs(ground[1] - ground[2])


def main():
    signoff = spicerun.environment()
    folder = Path(signoff["dir"])

    # calibration, and the closed loop's largest v1 from the model
    step_60, step_120 = calibrate(folder)
    mu = modulator.balance(step_60, step_120)
    model = modulator.run(modulator.Parameters(step_60=step_60, step_120=step_120), 500)
    target = np.abs(model.v1).max()
    print(f"step_60_mv = {step_60 * 1e3:.3f}")
    print(f"step_120_mv = {step_120 * 1e3:.3f}")
    print(f"mu = {mu:.4f}")
    print(f"largest_v1_v = {target:.4f}")

    print(f"reset_difference_fc = {reset_difference(folder, modulator.reference_sequence(mu, WINDOWS)) * 1e15:.4f}")
    print(f"settling_error_mv = {settling(folder, target) * 1e3:.4f}")
    spicerun.print_cpu_time()


if __name__ == "__main__":
    main()
