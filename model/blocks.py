import dataclasses
from pathlib import Path

import numpy as np

from benches import spicerun
from model import modulator, rawfile

STEP = spicerun.STEP
PERIOD = spicerun.PERIOD
DRIVE_FREQUENCY = 1 / PERIOD

# comparator offset
# Each stage ramps up and down around the last stage's trip points. ngspice's default tolerances leave the decision
# on a small input to numerical noise of about 0.3 mV, and reltol 1e-4 still did at ss_cold, hence the tighter
# stages; reltol 3e-5 with vntol 10 nV decided as reltol 1e-6 did on 0.025 and 0.05 mV staircases at all three corners.
TIGHT = ".options reltol=3e-5 vntol=1e-8"
STAGES = (("coarse", 60e-3, 4e-3, ""), ("medium", 2.5e-3, 0.5e-3, TIGHT), ("fine", 0.4e-3, 0.05e-3, TIGHT))
CHANGE_STEP = 9  # the input moves in step 9 of a decision, while LATCH is low
READ_STEP = 8  # BS is read in step 8, held by the set-reset latch

# noise
# The op-amp's noise reaches the capacitors as current through the virtual grounds' capacitance, which rises with
# frequency, so the sum converges slowly: at tt it gave 22.4 uV to 15 f0, 23.4 to 31 f0, 28.0 to 199 f0 and 28.3 to
# 399 f0. The chopper's edges take about 0.2 ns, so harmonics to 100 MHz pass.
HARMONICS = 199  # highest odd harmonic of the drive

# supply current
RESET_EDGE = 36.5  # RST falls at the falling CLK edge in step 11 of the third cycle, in CLK periods
AVERAGED_CYCLES = 2
MAXIMUM_STEP = 8e-9


def read(folder, name):
    try:
        return rawfile.read(Path(folder) / name)
    except rawfile.RawFileError as error:
        raise SystemExit(f"no results: {error}") from None


# comparator offset

@dataclasses.dataclass
class Offset:
    """The comparator's trip points on INP - INN, in volts; BS = 1 above them."""

    threshold: float  # mean of the rising and falling trip points
    hysteresis: float  # rising trip point less the falling one
    rising: float
    falling: float

    @property
    def model_offset(self):
        """The modulator model's comparator_offset, which it adds to v2 + a v1 before the sign."""
        return -self.threshold


def ramp_levels(low, high, step):
    """A staircase from low to high and back, each level held for one decision; the count of rising levels."""
    count = int(round((high - low) / step)) + 1
    rising = low + step * np.arange(count)
    return np.concatenate([rising, rising[::-1]]), count


def trip_points(levels, bits, rising_count):
    """Rising and falling trip points of a comparator swept up through rising_count levels, then down.

    Each trip point lies midway between the last level of one decision and the first of the other.
    """
    levels, bits = np.asarray(levels, float), np.asarray(bits, int)
    if len(levels) != len(bits) or not 0 < rising_count < len(levels):
        raise SystemExit("the ramp's levels and decisions do not match")
    points = []
    for part, first in ((slice(0, rising_count), 0), (slice(rising_count, None), 1)):
        swept, decided = levels[part], bits[part]
        changes = np.nonzero(np.diff(decided))[0]
        direction = "rising" if first == 0 else "falling"
        if decided[0] != first or decided[-1] == first:
            raise SystemExit(f"the {direction} ramp from {swept[0] * 1e3:.2f} to {swept[-1] * 1e3:.2f} mV "
                             f"does not cross the trip point (decisions {decided[0]} to {decided[-1]})")
        if len(changes) != 1:
            raise SystemExit(f"the comparator changed {len(changes)} times on the {direction} ramp")
        points.append((swept[changes[0]] + swept[changes[0] + 1]) / 2)
    return points


def comparator_body(name, levels, vdd, options):
    """hwp_comparator deciding once a drive cycle, with its LATCH wave, input staircase and loads as in hwp_top."""
    count = 12 * len(levels) + 1
    latch = spicerun.logic_wave(lambda index: 1 <= index % 12 <= 6, count)
    points = [(0.0, levels[0])]
    for decision in range(1, len(levels)):
        moment = (12 * decision - 12 + CHANGE_STEP) * STEP
        points += [(moment, levels[decision - 1]), (moment + 1e-9, levels[decision])]
    staircase = " ".join(f"{moment:.10e} {level:.8e}" for moment, level in points)
    end = count * STEP
    return [
        options,
        "vsupply vdd 0 {vdd}",
        # the control's LATCH through hwp_top's buffer and wire
        f"vlatch latch 0 pwl({latch})",
        "xbuffer_latch latch 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2",
        "cwire_strobe strobe 0 15f",
        # differential staircase about VCM_OUT, the common mode of both OTA2's and int1's outputs
        "vcommon common 0 {vdd/2}",
        f"vdifference difference 0 pwl({staircase})",
        "einp inp_source common difference 0 0.5",
        "einn inn_source common difference 0 -0.5",
        # OTA2's outputs hold int2 while LATCH is high: about 1/(gm beta) behind their capacitive load
        "rinp inp_source inp 40k",
        "rinn inn_source inn 40k",
        "cinp inp 0 90f",
        "cinn inn 0 90f",
        # feed-forward inputs on their 0.5 pF hold capacitors, refreshed from the common mode
        "rffp common ffp 10k",
        "rffn common ffn 10k",
        "cffp ffp 0 0.5p",
        "cffn ffn 0 0.5p",
        "xcomparator vdd 0 strobe inp inn ffp ffn bs bsb hwp_comparator",
        "xbuffer_bs bs 0 0 vdd vdd bs_out sky130_fd_sc_hd__buf_1",
        # the set-reset latch starts from a decision, not from its metastable operating point
        ".ic v(bs)=0 v(bsb)={vdd}",
        ".save v(bs) v(difference) v(strobe)",
        ".control", "set num_threads=1", f"tran 1n {end:.10e} 0 200n", f"write {name}.raw", "rusage time", ".endc",
    ]


def decisions(folder, name, levels, vdd, options):
    spicerun.run_body(folder, name, comparator_body(name, levels, vdd, options))
    record = read(folder, f"{name}.raw")
    moments = (12 * np.arange(len(levels)) + READ_STEP) * STEP
    if record["time"][-1] < moments[-1]:
        raise SystemExit(f"the {name} run ends before its last decision")
    applied = np.interp(moments, record["time"], record["v(difference)"])
    if np.abs(applied - levels).max() > 1e-6:
        raise SystemExit(f"the {name} run did not apply its input staircase")
    level = np.interp(moments, record["time"], record["v(bs)"])
    if np.any(np.abs(level - vdd / 2) < 0.25 * vdd):
        raise SystemExit(f"BS sits between the rails at a read instant of the {name} run")
    return (level > vdd / 2).astype(int)


def comparator_offset(folder, vdd):
    """The comparator's trip points on INP - INN, with FFP and FFN at their common mode, from slow staircases.

    Three stages of staircases up and down, each around the last stage's trip points, resolve them to half the
    fine stage's step.
    """
    points = (0.0, 0.0)
    for name, span, step, options in STAGES:
        up, count = ramp_levels(points[0] - span, points[0] + span, step)
        down, _ = ramp_levels(points[1] - span, points[1] + span, step)
        levels = np.concatenate([up[:count], down[count:]])
        points = trip_points(levels, decisions(folder, f"comparator_{name}", levels, vdd, options), count)
    rising, falling = points
    return Offset(threshold=(rising + falling) / 2, hysteresis=rising - falling, rising=rising, falling=falling)


# noise

@dataclasses.dataclass
class Noise:
    """Estimate from .noise with the chopper held: the demodulated noise per window of one drive period.

    What accumulates from window to window is the integrating capacitors' differential voltage, (C2O - C2I) -
    (C1O - C1I), which equals OUTP - OUTN less the virtual grounds' difference. The op-amp's voltage noise reaches
    its outputs through the capacitors as through a follower and does not accumulate, so the density at OUTP - OUTN,
    kept for reference, overstates the noise (fivefold at tt over 31 harmonics). Densities are one-sided at the odd
    harmonics of the drive; the current is the differential one, (i_p - i_n) / 2, that each side puts into its
    virtual ground.
    """

    sigma_window: float  # rms change of OUTP - OUTN per window, volts
    shares: dict  # share of sigma_window squared by block
    harmonics: np.ndarray  # odd n
    capacitor_density: np.ndarray  # V/sqrt(Hz) of the capacitors' differential voltage at n f0
    output_density: np.ndarray  # V/sqrt(Hz) of OUTP - OUTN at n f0
    current_density: np.ndarray  # A/sqrt(Hz), the capacitors' noise as differential current at n f0
    transimpedance: np.ndarray  # |capacitor voltage| per ampere of differential current at n f0
    gain: float  # volts of OUTP - OUTN per coulomb of differential charge, from the transimpedance at f0


def window_variance(harmonics, current_density, gain, period=PERIOD):
    """Variance of the integrator's output change over one window of a chopped, stationary current noise.

    The reference is a square wave of the drive's period, whose odd harmonic n carries 8/(pi^2 n^2) of its power.
    Over many windows the decimator sees the noise at the harmonics themselves, so each harmonic's density stands
    for its whole lobe: sigma^2 = (T/2) sum 8/(pi^2 n^2) S_i(n f0) G^2, with G the output volts per coulomb.
    """
    harmonics = np.asarray(harmonics)
    density = np.asarray(current_density, float)
    if len(harmonics) != len(density) or not len(harmonics):
        raise SystemExit("the noise sum needs one density at each odd harmonic")
    if not np.array_equal(harmonics, np.arange(1, 2 * len(harmonics), 2)):
        raise SystemExit("the noise sum misses an odd harmonic or holds an even one")
    if not np.all(np.isfinite(density)) or np.any(density <= 0) or not gain > 0:
        raise SystemExit("the noise sum has a density or a gain that is not a positive number")
    weights = 8 / (np.pi ** 2 * harmonics ** 2)
    return period / 2 * np.sum(weights * density ** 2) * gain ** 2


def noise_group(name):
    """The block that a noise generator's name points to."""
    for block in ("xbridge", "xopamp", "xchopper", "xcint", "xbias", "xrail"):
        if f".{block}." in f".{name}.":
            return block[1:]
    if "rdrive" in name:
        return "drive"
    return "other"


def device_totals(names):
    """The generators' totals among ngspice's noise vectors: NAME, whose parts are NAME_PART or NAME.PART."""
    known = set(names)
    return [name for name in names
            if not any(name[:index] in known for index, letter in enumerate(name) if letter in "._")]


def noise_body(vdd):
    # the odd harmonics alone
    sweep = f"lin {HARMONICS // 2 + 1} {DRIVE_FREQUENCY:.6e} {HARMONICS * DRIVE_FREQUENCY:.6e}"
    return [
        "vsupply vdd 0 {vdd}",
        # the drive's output stages, high and low, as their output resistance
        "rdrivep vdd drvp 60",
        "rdriven drvn 0 60",
        # the core with its bridge into the virtual grounds, the chopper held with CHOPP low and the reset open
        "vlogic_high logic_high 0 {vdd}",
        "xinvert_chopp logic_high 0 0 vdd vdd chopp sky130_fd_sc_hd__inv_1",
        "xinvert_chopn 0 0 0 vdd vdd chopn sky130_fd_sc_hd__inv_1",
        "xinvert_rst logic_high 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1",
        "xinvert_rstb 0 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_1",
        "xcore vdd 0 drvp drvn chopp chopn rst rstb vgp vgn vgp vgn outp outn vcm_in vcm_out iota2 hwp_core",
        "xload_ota2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        # int2's sampling and feed-forward capacitors with their switches and wire, as in int1_zin
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        # reset-state DC levels, open at the drive frequency
        "lvgp vgp vcm_in 1e9",
        "lvgn vgn vcm_in 1e9",
        "lout outp outn 1e9",
        # differential test current: one ampere into VGP and out of VGN
        "itest vgn vgp dc 0 ac 1",
        # the integrating capacitors' differential voltage, with CHOPP low
        "bcapacitors capacitors 0 v=v(xcore.c2o)-v(xcore.c2i)-v(xcore.c1o)+v(xcore.c1i)",
        ".control", "set num_threads=1",
        # one point a summary keeps each generator's density in the density plot
        f"noise v(capacitors) itest {sweep} 1",
        "setplot noise1", "write noise_capacitors.raw all",
        f"noise v(outp,outn) itest {sweep}",
        "setplot noise3", "write noise_outputs.raw all",
        f"ac {sweep}",
        "write noise_transfer.raw v(capacitors) v(outp) v(outn)",
        "rusage time", ".endc",
    ]


def noise(folder, vdd):
    """Noise of the bridge and the first integrator per window, estimated from .noise and an AC run.

    ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate: the
    chopper is held in one phase and the drive parked, and the demodulation is applied to the held densities.
    """
    spicerun.run_body(folder, "noise", noise_body(vdd), levels=("hwp_core",))
    capacitors, outputs = read(folder, "noise_capacitors.raw"), read(folder, "noise_outputs.raw")
    transfer = read(folder, "noise_transfer.raw")
    frequency = np.real(transfer["frequency"])
    harmonics = np.rint(frequency / DRIVE_FREQUENCY).astype(int)
    if not np.array_equal(harmonics, np.arange(1, HARMONICS + 1, 2)) or \
            np.abs(frequency - harmonics * DRIVE_FREQUENCY).max() > 1:
        raise SystemExit("the noise run's frequencies are not the drive's odd harmonics")
    for record in (capacitors, outputs):
        if not np.allclose(np.real(record["frequency"]), frequency):
            raise SystemExit("the noise and AC runs have different frequencies")
    impedance = np.abs(transfer["v(capacitors)"])
    density = np.real(capacitors["onoise_spectrum"])
    output_density = np.real(outputs["onoise_spectrum"])
    if not (np.all(impedance > 0) and np.all(density > 0) and np.all(output_density > 0)):
        raise SystemExit("the noise run gave no noise or no transimpedance")
    gain = impedance[0] * 2 * np.pi * DRIVE_FREQUENCY
    current = density / impedance
    variance = window_variance(harmonics, current, gain)

    # each block's share, from its generators' totals
    # ngspice names them onoise_NAME, and onoise.NAME for MOSFETs
    names = {vector[len("onoise_"):]: vector for vector in capacitors
             if vector[:7] in ("onoise_", "onoise.") and vector != "onoise_spectrum"}
    groups = {}
    for name in device_totals(list(names)):
        part = np.real(capacitors[names[name]]) ** 2
        groups[noise_group(name)] = groups.get(noise_group(name), 0) + part
    if not np.allclose(sum(groups.values()), density ** 2, rtol=1e-3, atol=0):
        raise SystemExit("the generators' noise does not add up to the noise at the capacitors")
    if not np.any(groups.get("bridge", 0) > 0):
        raise SystemExit("the bridge's resistors make no noise in .noise")
    weights = 8 / (np.pi ** 2 * harmonics ** 2) / impedance ** 2
    shares = {group: float(np.sum(weights * part) / np.sum(weights * density ** 2)) for group, part in groups.items()}
    return Noise(sigma_window=float(np.sqrt(variance)), shares=shares, harmonics=harmonics,
                 capacitor_density=density, output_density=output_density, current_density=current,
                 transimpedance=impedance, gain=gain)


# supply current

def mean_current(time, current, start, cycles):
    """Mean of a current over whole drive cycles from start."""
    end = start + cycles * PERIOD
    if time[0] > start or time[-1] < end:
        raise SystemExit("the run does not hold the averaging window")
    grid = np.linspace(start, end, 20000 * cycles + 1)
    return np.trapezoid(np.interp(grid, time, current), grid) / (end - start)


def supply_body(vdd):
    """hwp_top through three reset cycles and windows, its control inputs from PWL waves through kit buffers.

    The reference stays at 60 degrees through RST and the first window, as the control holds it, and then follows
    a first-order sequence at a balance of one half (1 = the 120 degree reference).
    """
    cycles = 5 + AVERAGED_CYCLES
    used = modulator.reference_sequence(0.5, cycles - 4)
    count = 12 * cycles + 1

    def reference_start(cycle):
        return 4 if cycle >= 4 and used[cycle - 4] else 2

    def drive(index):
        return index >= 1 and spicerun.cycle_step(index)[1] <= 5

    def reference(index):
        cycle, step = spicerun.cycle_step(index)
        return index >= 1 and reference_start(cycle) <= step <= reference_start(cycle) + 5

    waves = {"drv": spicerun.logic_wave(drive, count),
             "chop": spicerun.logic_wave(reference, count),
             "phi2": spicerun.logic_wave(lambda index: index >= 1 and spicerun.cycle_step(index)[1] == 0, count),
             "latch": spicerun.logic_wave(lambda index: index >= 1 and 1 <= spicerun.cycle_step(index)[1] <= 6, count)}
    # PHI1 and RST fall at the falling CLK edge, half a step after the others change
    phi1 = [(0.0, 0)]
    for cycle in range(cycles):
        rise, fall = (1 + 12 * cycle + 8) * STEP + 0.3e-9, (1 + 12 * cycle + 11.5) * STEP + 0.3e-9
        phi1 += [(rise, 0), (rise + 0.2e-9, 1), (fall, 1), (fall + 0.2e-9, 0)]
    waves["phi1"] = " ".join(f"{moment:.10e} {'{vdd}' if level else 0}" for moment, level in phi1)
    release = RESET_EDGE * STEP + 0.3e-9
    waves["rst"] = f"0 {{vdd}} {release:.10e} {{vdd}} {release + 0.2e-9:.10e} 0"
    end = (RESET_EDGE + 12 * (1 + AVERAGED_CYCLES) + 1) * STEP
    lines = [".param tstep=166.6667n",
             # trtol 20 as in the modulator deck, whose step ceiling this run shares
             ".options klu trtol=20",
             "vsupply vdd_source 0 {vdd}", "rsupply vdd_source vdd 0.5", "vground vss 0 0",
             # the bench's clock and the control's output stages sit on a supply of their own
             "vbench vdd_bench 0 {vdd}",
             "vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5*tstep-0.2n} {tstep})",
             "xclock clock_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4",
             "cclock clk 0 30f"]
    for name, wave in waves.items():
        lines += [f"v{name} {name}_source 0 pwl({wave})",
                  f"xbuffer_{name} {name}_source 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_1"]
    lines += ["xtop vdd vss clk drv chop phi1 phi2 latch rst bs hwp_top",
              # the comparator's set-reset latch held with BS low in the operating point, as in the modulator deck
              ".ic v(xtop.bs_raw)=0 v(xtop.bs_rawb)={vdd}",
              ".save v(rst) v(drv) v(latch) v(xtop.chopp) i(vsupply)",
              ".control", "set num_threads=1", f"tran 1n {end:.10e} 0 {MAXIMUM_STEP:.1e}", "write supply.raw",
              "rusage time", ".endc"]
    return lines


def supply_current(folder, vdd):
    """Mean VDD current of hwp_top in a running conversion, over whole drive cycles after the first window.

    The control's own current is not in it: its output stages are kit buffers on the bench's supply.
    """
    spicerun.run_body(folder, "supply", supply_body(vdd), levels=("hwp_core", "hwp_top"))
    record = read(folder, "supply.raw")
    start = spicerun.release(record, vdd) + PERIOD
    end = start + AVERAGED_CYCLES * PERIOD
    for name in ("v(drv)", "v(xtop.chopp)", "v(latch)"):
        edges = spicerun.crossings(record["time"], record[name], vdd / 2, rising=True)
        if np.count_nonzero((edges > start) & (edges < end)) != AVERAGED_CYCLES:
            raise SystemExit(f"{name} did not rise once a cycle in the averaging window")
    current = mean_current(record["time"], -record["i(vsupply)"], start, AVERAGED_CYCLES)
    if not current > 0:
        raise SystemExit(f"the supply delivers {current * 1e6:.3f} uA")
    return current
