import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun  # noqa: E402
from model import bridge, modulator, rawfile  # noqa: E402

STEP = spicerun.STEP
EDGE = 0.2e-9
RESET_EDGE = 36.5  # RST falls here, in CLK periods: the falling edge in step 11 of the third cycle, as the control does
WINDOWS = 20
DRIVE_WINDOWS = (0, 0, 1, 1)  # windows of the drive run with the 120 degree reference
RIPPLE_START = 2e-6  # about nine time constants of the slowest rail filter (VDRV at ss_cold) before RST falls
DELAYS = (0.0, 8.333e-9, 16.667e-9, 25e-9, 33.333e-9, 41.667e-9)
GROUND_PHASES = (1, -1)
NULL_LIMIT = 0.002
WORST = spicerun.ROOT / "benches/psr/worst.csv"
BLOCKS = {"opamp": ["xopamp"], "switches": ["xchopper", "xcint", "xbridge", "reset"], "bias": ["xbias"],
          "rail": ["xrail"]}
FILTER = re.compile(r"^(xrfilt|xcfilt|xcgate|cw_vdrv)", re.I)  # hwp_drive's supply filter, between VDD, VDRV and VSS


def split_core(rippled):
    """hwp_core's instances written out, each on the rippled or the quiet rails as the split asks.

    The blocks on VDDA take it from the rail, wherever the split puts the rail.
    """
    text = (spicerun.ROOT / "cells/hwp_core.spice").read_text()
    header = re.search(r"(?im)^\.subckt\s+hwp_core\s+(.*)$", text)[1].split()
    ports = {"DRVP": "DRVP", "DRVN": "DRVN", "CHOPP": "CHOPP", "CHOPN": "CHOPN", "RST": "reset", "RSTB": "reset_b",
             "VGP": "vgp", "VGN": "vgn", "INP": "vgp", "INN": "vgn", "OUTP": "V1P", "OUTN": "V1N"}
    lines = []
    for line in re.findall(r"(?im)^[xc]\S*\s.*$", text):
        words = line.split()
        # the wire loads lie on the chip's rails, whatever the split moves
        wire = words[0].lower().startswith("cw_")
        rails = ("VDD", "VSS") if wire or words[0].lower() in rippled else ("VDDQ", "VSSQ")
        nodes = []
        for word in words[1:]:
            upper = word.upper()
            if upper == "VDD" or upper == "VSS":
                nodes.append(rails[upper == "VSS"])
            elif upper in header:
                nodes.append(ports.get(upper, word.lower()))
            elif "=" in word or word.startswith("hwp_") or word.startswith("sky130_"):
                nodes.append(word)
            else:
                nodes.append(word.lower())
        lines.append(" ".join([words[0]] + nodes))
    return lines


def copy_subcircuit(folder, rippled):
    """hwp_core with its reset buffers and int2's load, on its rails.

    Blocks that the split leaves out of the ripple sit on the quiet rails VDDQ and VSSQ.
    """
    reset_rails = ("VDD", "VSS") if "reset" in rippled else ("VDDQ", "VSSQ")
    lines = [".subckt psr_copy VDD VSS VDDQ VSSQ DRVP DRVN CHOPP CHOPN RST V1P V1N",
             f"xbuffer_rst RST {reset_rails[1]} {reset_rails[1]} {reset_rails[0]} {reset_rails[0]} reset sky130_fd_sc_hd__buf_2",
             f"xinvert_rst reset {reset_rails[1]} {reset_rails[1]} {reset_rails[0]} {reset_rails[0]} reset_b sky130_fd_sc_hd__inv_2"]
    lines += split_core(rippled)
    # OTA2's mirror input and int2's sampling and feed-forward capacitors
    lines += ["xload_ota2 iota2 iota2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "cload_p V1P VSS 0.8p", "cload_n V1N VSS 0.8p", ".ends psr_copy"]
    path = Path(folder) / "psr_copy.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def drive_filter():
    """hwp_drive's supply filter from the copy's VDD to a VDRV of its own, as its lines stand in the cell."""
    text = (spicerun.ROOT / "cells/hwp_drive.spice").read_text()
    names = {"VDD": "vdd_copy", "VSS": "vss_copy", "VDRV": "vdrv_copy"}
    lines = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and FILTER.match(words[0]):
            lines.append(" ".join([words[0]] + [names.get(word.upper(), word) for word in words[1:]]))
    if len(lines) < 3:
        sys.exit("hwp_drive holds no supply filter (xrfilt, xcfilt, xcgate)")
    return lines


def waves(used, retimed):
    """Drive and reference PWL for three reset cycles and the windows of used (1 = 120 degrees).

    retimed puts each change at the falling CLK edge half a step later, as hwp_drive's flip-flops do.
    """
    count = int(RESET_EDGE) + 12 * len(used) + 6

    def drive(index):
        return index >= 1 and spicerun.cycle_step(index)[1] <= 5

    def reference(index):
        cycle, step = spicerun.cycle_step(index)
        start = 4 if 3 <= cycle < 3 + len(used) and used[cycle - 3] else 2
        return index >= 1 and start <= step <= start + 5

    late = 0.5 * STEP if retimed else 0.0
    return [spicerun.logic_wave(high, count, late) for high in (drive, reference)]


def rails(ripple, level=1, dummy=False):
    """Supply lines of a run: the copy's rails, clean (None) or rippled by (delay, ground phase) at level times the
    specification's amplitude, or, with dummy, beside a dummy load that takes the full ripple."""
    lines = ["vsupply_clean source_clean 0 {vdd}", "rsupply_clean source_clean vdd_clean 0.5",
             "vground_clean vss_clean 0 0", "vsupply source 0 {vdd}", "rsupply source ripple_node 0.5"]
    if ripple is None:
        return lines + ["vripple vdd_copy ripple_node 0", "vground vss_copy 0 0"]
    delay, phase = ripple
    start = RIPPLE_START + delay
    # 100 mV peak to peak on VDD and 50 mV on ground, square at 20 MHz with 1 ns edges
    # A pulse source sits at its low level before it starts. A second source lifts that level to the square's mean
    # until the first edge, so the supplies' mean takes no step that the rails' filters would still be settling.
    def square(name, plus, minus, amplitude):
        return [f"v{name} {plus} {name}_mean pulse({-amplitude} {amplitude} {start:.10e} 1n 1n 24n 50n)",
                f"v{name}_mean {name}_mean {minus} pwl(0 {amplitude} {start:.10e} {amplitude} {start + 1e-9:.10e} 0)"]
    lines += square("ripple", "vdd_copy", "ripple_node", 0.05 * level)
    lines += square("ground", "vss_copy", "0", 0.025 * level * phase)
    if dummy:
        lines += square("dummy", "dummy_source", "0", 0.05) + ["rdummy dummy_source dummy 1k", "cdummy dummy 0 1p"]
    return lines


def core_body(folder, name, used, ripple, dummy=False):
    """hwp_core on the copy's rails, its bridge and chopper driven by kit inverters on the copy's VSS and on a
    VDRV of its own, filtered from the copy's VDD as hwp_drive's is.

    With dummy, the ripple drives only a resistor and capacitor beside the core, which sits on clean rails: the run
    takes the rippled run's time steps, and its difference from the clean run is the deck's null.
    """
    drive, reference = waves(used, retimed=True)
    lines = [".param tstep=166.6667n", ".options reltol=3e-4 trtol=20 klu",
             f"vdrive drv vss_copy pwl({drive})", f"vreference chop vss_copy pwl({reference})",
             f"vreset rst vss_copy pwl(0 {{vdd}} {RESET_EDGE * STEP:.10e} {{vdd}} {RESET_EDGE * STEP + EDGE:.10e} 0)"]
    lines += drive_filter()
    # the drive block's output stages, as kit inverters
    lines += ["xdrvb drv vss_copy vss_copy vdrv_copy vdrv_copy drvb sky130_fd_sc_hd__inv_2",
              "xdrvp drvb vss_copy vss_copy vdrv_copy vdrv_copy drvp sky130_fd_sc_hd__inv_16",
              "xdrvn drv vss_copy vss_copy vdrv_copy vdrv_copy drvn sky130_fd_sc_hd__inv_16",
              "xchopb chop vss_copy vss_copy vdrv_copy vdrv_copy chopb sky130_fd_sc_hd__inv_2",
              "xchopp chopb vss_copy vss_copy vdrv_copy vdrv_copy chopp sky130_fd_sc_hd__inv_8",
              "xchopn chop vss_copy vss_copy vdrv_copy vdrv_copy chopn sky130_fd_sc_hd__inv_8",
              "xcopy vdd_copy vss_copy vdd_clean vss_clean drvp drvn chopp chopn rst v1p v1n psr_copy"]
    # The clean run has no ripple sources: even at zero amplitude they set a breakpoint at each edge, which cost it
    # two thirds of its time points. The null run bounds what the rippled run's other time steps move.
    lines += rails(ripple, 0 if dummy else 1, dummy)
    end = (RESET_EDGE + 12 * len(used) + 3) * STEP
    lines += [".save v(v1p) v(v1n)", ".control", "set num_threads=1", f"tran 1n {end:.10e} 0 5n",
              f"write {name}.raw", "rusage time", ".endc"]
    path = Path(folder) / f"{name}_body.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def drive_body(folder, name, ripple):
    """hwp_drive on the copy's rails into the bridge, whose virtual grounds are held at VCM_IN by ammeters."""
    drive, reference = waves(DRIVE_WINDOWS, retimed=False)
    lines = [".param tstep=166.6667n", ".options reltol=3e-4 trtol=20 klu",
             "vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5*tstep-0.2n} {tstep})",
             "xclock clock_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4",
             "vbench vdd_bench 0 {vdd}",
             f"vdrive drv vss_copy pwl({drive})", f"vreference chop vss_copy pwl({reference})",
             "xdrive vdd_copy vss_copy clk drv chop drvp drvn chopp chopn hwp_drive",
             "xbridge vss_copy drvp drvn vgp vgn hwp_bridge",
             "vcurrent_p vgp vcm_in 0", "vcurrent_n vgn vcm_in 0",
             "xbias vdd_clean vss_clean iopamp iota2 vcm_in vcm_out hwp_bias",
             "xload_opamp iopamp iopamp vdd_clean vdd_clean sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58",
             "xload_ota2 iota2 iota2 vdd_clean vdd_clean sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             # the chopper's gate load on the reference lines
             "cchop_p chopp vss_copy 150f", "cchop_n chopn vss_copy 150f"]
    # The clean drive run keeps the ripple's sources at zero amplitude, for time steps like the rippled run's: without
    # them the drive's share at tt moved by 0.0014 degrees, and the drive has no null run.
    lines += rails(ripple) if ripple else rails((0.0, 1), level=0)
    end = (RESET_EDGE + 12 * len(DRIVE_WINDOWS) + 3) * STEP
    lines += [".save v(drvp) v(chopp) v(vss_copy) i(vcurrent_p) i(vcurrent_n)", ".control", "set num_threads=1",
              f"tran 1n {end:.10e} 0 5n", f"write {name}.raw", "rusage time", ".endc"]
    path = Path(folder) / f"{name}_body.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def whole_body(folder, name, used, ripple):
    """hwp_drive and hwp_core together on the copy's rails, the drive retiming DRV and CHOP from the CLK."""
    drive, reference = waves(used, retimed=False)
    lines = [".param tstep=166.6667n", ".options reltol=3e-4 trtol=20 klu",
             "vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5*tstep-0.2n} {tstep})",
             "xclock clock_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4",
             "vbench vdd_bench 0 {vdd}",
             f"vdrive drv vss_copy pwl({drive})", f"vreference chop vss_copy pwl({reference})",
             f"vreset rst vss_copy pwl(0 {{vdd}} {RESET_EDGE * STEP:.10e} {{vdd}} {RESET_EDGE * STEP + EDGE:.10e} 0)",
             "xdrive vdd_copy vss_copy clk drv chop drvp drvn chopp chopn hwp_drive",
             "xcopy vdd_copy vss_copy vdd_clean vss_clean drvp drvn chopp chopn rst v1p v1n psr_copy"]
    lines += rails(ripple) if ripple else rails((0.0, 1), level=0)
    end = (RESET_EDGE + 12 * len(used) + 3) * STEP
    lines += [".save v(v1p) v(v1n)", ".control", "set num_threads=1", f"tran 1n {end:.10e} 0 5n",
              f"write {name}.raw", "rusage time", ".endc"]
    path = Path(folder) / f"{name}_body.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def increments(record):
    moments = (RESET_EDGE + 12 * np.arange(WINDOWS + 1)) * STEP
    return np.diff(np.interp(moments, record["time"], record["v(v1p)"] - record["v(v1n)"]))


def per_degree(steps, used):
    """Change of the mean of steps per degree of bridge phase, from the two references' fitted steps."""
    rows = np.column_stack([1 - used, used])
    (step_60, step_120), *_ = np.linalg.lstsq(rows, steps, rcond=None)
    # d(mean)/d(theta) = |step_60 - step_120| cos 30 per radian near balance
    return abs(step_60 - step_120) * np.cos(np.radians(30)) * np.pi / 180


def chopped_charges(record, vdd):
    """Each drive window's bridge charge, demodulated by the retimed reference that the run's own drive gave."""
    moments = (RESET_EDGE + 12 * np.arange(len(DRIVE_WINDOWS) + 1)) * STEP
    grid = np.linspace(moments[0], moments[-1], 24 * 2048 * len(DRIVE_WINDOWS) + 1)
    current = np.interp(grid, record["time"], (record["i(vcurrent_p)"] - record["i(vcurrent_n)"]) / 2)
    sign = np.where(np.interp(grid, record["time"], record["v(chopp)"] - record["v(vss_copy)"]) > vdd / 2, -1.0, 1.0)
    total = np.concatenate([[0.0], np.cumsum((current * sign)[1:] * np.diff(grid))])
    return np.diff(np.interp(moments, grid, total))


def skew(record, vdd):
    """Mean delay from each DRVP rise to the following CHOPP rise, after the ripple started."""
    ground = record["v(vss_copy)"]
    drive = spicerun.crossings(record["time"], record["v(drvp)"] - ground, vdd / 2, True)
    chop = spicerun.crossings(record["time"], record["v(chopp)"] - ground, vdd / 2, True)
    drive = drive[drive > RIPPLE_START + 50e-9]
    return np.mean([chop[chop > edge][0] - edge for edge in drive[:-1] if (chop > edge).any()])


def worst_case(corner, seed):
    """The ripple timing that the last recorded sweep found worst for this corner or sample."""
    key = f"{corner}/seed{seed}" if seed else corner
    if not WORST.is_file():
        sys.exit(f"{WORST} is missing: run make psr-sweep")
    for row in csv.DictReader(line for line in WORST.open() if not line.startswith("#")):
        if row["case"] == key:
            return float(row["delay_ns"]) * 1e-9, int(row["ground"])
    sys.exit(f"{WORST} has no worst timing for {key}: run make psr-sweep")


def main():
    signoff = spicerun.environment()
    folder, vdd = Path(signoff["dir"]), float(signoff["vdd"])
    seed = os.environ.get("SIGNOFF_SEED", "")
    sweep = os.environ.get("HWP_PSR_SWEEP") == "1"
    whole = os.environ.get("HWP_PSR_WHOLE") == "1"
    split = os.environ.get("HWP_PSR_RIPPLED", "opamp,switches,bias,rail,drive").split(",")
    rippled = set()
    for block in split:
        if block not in BLOCKS and block != "drive":
            sys.exit(f"HWP_PSR_RIPPLED names {block!r}, not one of {', '.join(BLOCKS)}, drive")
        rippled.update(BLOCKS.get(block, []))

    # bridge balance at this corner
    mu = bridge.balance(spicerun.bridge_charges(folder, vdd))
    used = modulator.reference_sequence(mu, WINDOWS)

    # ripple timings
    if sweep:
        cases = [(delay, phase) for phase in GROUND_PHASES for delay in DELAYS]
    elif os.environ.get("HWP_PSR_CASE"):
        delay, phase = os.environ["HWP_PSR_CASE"].split(",")
        cases = [(float(delay) * 1e-9, int(phase))]
    else:
        cases = [worst_case(signoff["corner"], seed)]

    # The core and the drive are simulated apart: the core with the drive's output stages on clean rails, and the
    # drive into the bridge. The null run is made at the corners; a mismatch sample has its corner's time steps.
    copy = copy_subcircuit(folder, rippled)
    decks = {"clean": core_body(folder, "clean", used, None)}
    decks |= {f"ripple{index}": core_body(folder, f"ripple{index}", used, case) for index, case in enumerate(cases)}
    if not seed:
        decks["null"] = core_body(folder, "null", used, cases[0], dummy=True)
    decks = {name: spicerun.write_deck(folder, f"psr_{name}", [], levels=(), extra=[copy, body])
             for name, body in decks.items()}
    with_drive = "drive" in split
    if with_drive:
        drives = {"drive_clean": drive_body(folder, "drive_clean", None)}
        drives |= {f"drive{index}": drive_body(folder, f"drive{index}", case) for index, case in enumerate(cases)}
        decks |= {name: spicerun.write_deck(folder, f"psr_{name}", [], levels=(), extra=[body])
                  for name, body in drives.items()}
    # The whole deck checks the split's sum once a corner, outside CI. Its clean run keeps zero-amplitude ripple
    # sources, as the drive's does.
    if whole:
        bodies = {"whole_clean": whole_body(folder, "whole_clean", used, None)}
        bodies |= {f"whole{index}": whole_body(folder, f"whole{index}", used, case) for index, case in enumerate(cases)}
        decks |= {name: spicerun.write_deck(folder, f"psr_{name}", [], levels=(), extra=[copy, body])
                  for name, body in bodies.items()}
    # one deck at a time unless asked: the sign-off already runs four benches at once
    spicerun.run_all(list(decks.values()), int(os.environ.get("HWP_PSR_JOBS", 1)))

    # core: change of the mean int1 step, in degrees
    reference = increments(rawfile.read(folder / "clean.raw"))
    scale = per_degree(reference, used)
    nulls = []
    if "null" in decks:
        nulls.append(abs(increments(rawfile.read(folder / "null.raw")).mean() - reference.mean()) / scale)

    # drive: change of the demodulated bridge charge at the sequence's density, in degrees
    drive_windows = np.array(DRIVE_WINDOWS)
    if with_drive:
        clean_drive = rawfile.read(folder / "drive_clean.raw")
        charges = chopped_charges(clean_drive, vdd)
        charge_scale = per_degree(charges, drive_windows)

    results = []
    for index, (delay, phase) in enumerate(cases):
        core = (increments(rawfile.read(folder / f"ripple{index}.raw")).mean() - reference.mean()) / scale
        drive, change = 0.0, 0.0
        if with_drive:
            record = rawfile.read(folder / f"drive{index}.raw")
            moved = chopped_charges(record, vdd) - charges
            drive = ((1 - mu) * moved[drive_windows == 0].mean() + mu * moved[drive_windows == 1].mean()) / charge_scale
            change = skew(record, vdd) - skew(clean_drive, vdd)
        results.append((delay, phase, core + drive, core, drive, change))
        print(f"case: delay {delay * 1e9:.2f} ns, ground {'in phase' if phase > 0 else 'in antiphase'}, "
              f"shift {core + drive:.5f} deg (core {core:.5f}, drive {drive:.5f}), skew change {change * 1e12:.2f} ps")
    if whole:
        whole_clean = increments(rawfile.read(folder / "whole_clean.raw"))
        whole_scale = per_degree(whole_clean, used)
        for index, (delay, phase, shift, *_) in enumerate(results):
            together = (increments(rawfile.read(folder / f"whole{index}.raw")).mean() - whole_clean.mean()) / whole_scale
            print(f"whole: delay {delay * 1e9:.2f} ns, ground {'in phase' if phase > 0 else 'in antiphase'}, "
                  f"shift {together:.5f} deg against the split's {shift:.5f}")
            if index == 0:
                print(f"whole_shift_deg = {together:.5f}")
                print(f"whole_difference_deg = {together - shift:.5f}")
    key = f"{signoff['corner']}/seed{seed}" if seed else signoff["corner"]
    with open(folder / "psr_cases.csv", "w") as table:
        table.write("case,delay_ns,ground,shift_deg,core_deg,drive_deg,skew_change_ps\n")
        for delay, phase, shift, core, drive, change in results:
            table.write(f"{key},{delay * 1e9:.3f},{phase},{shift:.6f},{core:.6f},{drive:.6f},{change * 1e12:.3f}\n")

    worst = max(results, key=lambda result: abs(result[2]))
    print(f"mu_bridge = {mu:.5f}")
    print("sequence: " + "".join(map(str, used)))
    print(f"rippled_blocks: {','.join(split)}")
    print(f"worst_delay_ns = {worst[0] * 1e9:.3f}")
    print(f"worst_ground = {worst[1]}")
    print(f"shift_deg = {abs(worst[2]):.5f}")
    print(f"core_shift_deg = {worst[3]:.5f}")
    print(f"drive_shift_deg = {worst[4]:.5f}")
    if nulls:
        print(f"null_deg = {max(nulls):.6f}")
    print(f"skew_change_ps = {max(abs(result[5]) for result in results) * 1e12:.2f}")
    print(f"sensitivity_mv_per_deg = {scale * 1e3:.4f}")
    spicerun.print_cpu_time()
    if nulls and max(nulls) > NULL_LIMIT:
        sys.exit(f"the null reads {max(nulls):.6f} deg, above {NULL_LIMIT} deg: the shift is below what this deck resolves")


if __name__ == "__main__":
    main()
