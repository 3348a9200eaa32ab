import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bridge, rawfile  # noqa: E402

STEP = 1 / 6e6
PERIOD = 12 * STEP
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
                   r"no such command|Unable to open input file|^Too (few|many) parameters", re.M)


def environment():
    """The sign-off tool's corner, files and folder for a command bench."""
    names = ("DIR", "HEADER", "NETLIST", "VDD", "CORNER", "TEMP")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        sys.exit(f"not run by signoff: SIGNOFF_{missing[0]} is unset")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def write_deck(folder, name, body, levels=("hwp_core", "hwp_top"), extra=()):
    """A deck with the corner's models, the signed-off leaf cells, the project's upper levels and a body."""
    signoff = environment()
    folder = Path(folder)
    lines = [f"{name} at {signoff['corner']}", f'.include "{signoff["header"]}"', f'.include "{signoff["netlist"]}"']
    lines += [f'.include "{ROOT / "cells" / (level + ".spice")}"' for level in levels]
    lines += [f'.include "{path}"' for path in extra]
    lines += [f'.include "{ROOT / "benches" / part}"' for part in body]
    lines.append(".end")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def kit_cells(netlist, folder):
    """The kit cells that a netlist instantiates and the sign-off netlist lacks, as one include file."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    known = set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(environment()["netlist"]).read_text()))
    wanted = sorted(set(re.findall(r"(?m)\s(sky130_fd_sc_hd__\w+)\s*$", Path(netlist).read_text())) - known)
    parts = []
    for name in wanted:
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
        if not found:
            sys.exit(f"{name} is not in the kit's cell library")
        parts.append(found[0])
    path = Path(folder) / "kit_cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def link_logic(folder):
    """d_cosim loads the compiled control from the run folder, where ngspice cannot garble its path."""
    compiled = ROOT / "build" / "cosim" / "hwp_control"
    if not compiled.is_file():
        sys.exit(f"{compiled} is missing: run make first")
    place = Path(folder) / "hwp_control"
    place.unlink(missing_ok=True)
    place.symlink_to(compiled)


def start(deck):
    log = open(deck.with_suffix(".log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)


def finish(process, deck):
    """Wait for one ngspice run and fail on any sign that its results are worthless."""
    code = process.wait()
    text = deck.with_suffix(".log").read_text(errors="replace")
    found = ERROR.search(text)
    if code or found:
        sys.exit(f"ngspice failed on {deck.name} (exit {code}): {found[0].strip() if found else 'see its log'}")
    return text


def run_all(decks, jobs):
    """Runs decks with at most jobs ngspice processes at a time, and fails on the first that fails."""
    waiting, running = list(decks), []
    while waiting or running:
        while waiting and len(running) < max(jobs, 1):
            deck = waiting.pop(0)
            running.append((start(deck), deck))
        process, deck = running.pop(0)
        finish(process, deck)


def print_cpu_time():
    """Processor time of this bench and of every run that it started."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_seconds = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in the given direction, interpolated between points."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def release(record, vdd):
    """The last fall of RST, which starts the first counted window."""
    falls = crossings(record["time"], record["v(rst)"], vdd / 2, rising=False)
    if not len(falls):
        raise SystemExit("RST never fell")
    return falls[-1]


def cycle_step(index):
    """Drive cycle and step of CLK period index, counting from the first cycle's step 0 at index 1."""
    return (index - 1) // 12, (index - 1) % 12


def logic_wave(high, count, late=0.0, edge=0.2e-9):
    """PWL points of a logic signal that is high over the CLK periods, of the first count, for which high(index) holds.

    Each change comes 0.3 ns after its CLK edge, as from a flip-flop of the control, and late seconds later still.
    """
    points, level = [(0.0, 0.0)], 0
    for index in range(count):
        wanted = int(high(index))
        if wanted != level:
            time = index * STEP + 0.3e-9 + late
            points += [(time, level), (time + edge, wanted)]
            level = wanted
    return " ".join(f"{time:.10e} {'{vdd}' if value else 0}" for time, value in points)


def bridge_charges(folder, vdd):
    """The bridge's demodulated charges at this corner into ideal virtual grounds, for the drive's recorded period."""
    from model import sensor

    period, sweep = bridge_sweep(folder, vdd, [float(environment()["temp"])])
    charges = sensor.steady_charges(period, sweep[0])
    return {2: charges[0], 4: charges[1]}


# model parameters from block runs
TEMPERATURES = (-40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 110, 125)
VCM_IN = 0.55
HARMONICS = 1000  # the bridge's transfer up to 500 MHz; the drive's edges hold little beyond
LOAD_HARMONICS = 16  # odd harmonics 1 to 31 for the integrator's and the bridge's output impedances
STARTUP_CYCLES = 10
RESET_CYCLES = 3
PARKED_CYCLES = 6  # drive cycles before the first window of a conversion that starts with the drive parked
INTEGRATOR_WINDOWS = 10


def clock_lines():
    return [".param tstep=166.6667n", "vsupply vdd 0 {vdd}",
            "vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5*tstep-0.2n} {tstep})",
            "xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4"]


def run_body(folder, name, lines, levels=()):
    """Writes a body file and its deck, runs it and returns the log's text."""
    body = Path(folder) / f"{name}_body.cir"
    body.write_text("\n".join(lines) + "\n")
    deck = write_deck(folder, name, [], levels=levels, extra=[body])
    return finish(start(deck), deck)


def drive_period(folder, vdd):
    """One period of hwp_drive's two outputs, loaded by the bridge, from a short run of the two from rest.

    Returns times from 0 to PERIOD, with the rising edge of the first output 20 ns in, and both outputs; the drive's
    output resistance is in the loaded levels. In a run from rest the bridge's current, and so the drop across that
    resistance, has not settled: about 1 mV of drop, mostly in phase with the current.
    """
    lines = clock_lines() + [
        ".options klu",
        "vdrive drv 0 pulse(0 {vdd} {tstep+0.3n} 0.2n 0.2n {6*tstep-0.2n} {12*tstep})",
        "vreference chop 0 0",
        "xdrive vdd 0 clk drv chop drvp drvn chopp chopn hwp_drive",
        "xbridge 0 drvp drvn vgp vgn hwp_bridge",
        "vcurrent_p vgp vcm_in 0", "vcurrent_n vgn vcm_in 0", f"vcm vcm_in 0 {VCM_IN}",
        ".save v(drvp) v(drvn)",
        ".control", "set num_threads=1", f"tran 1n {1.2 * PERIOD:.10e}", "write drive.raw", "rusage time", ".endc"]
    run_body(folder, "drive", lines)
    record = rawfile.read(Path(folder) / "drive.raw")
    rises = crossings(record["time"], record["v(drvp)"], vdd / 2, rising=True)
    rises = rises[rises > 20e-9]
    if not len(rises) or rises[-1] - 20e-9 + PERIOD > record["time"][-1]:
        rises = rises[:-1]
    if not len(rises):
        sys.exit("the drive's record holds no whole period")
    start_time = rises[-1] - 20e-9
    time = np.linspace(0, PERIOD, 2 ** 15 + 1)
    return (time, *[np.interp(start_time + time, record["time"], record[name]) for name in ("v(drvp)", "v(drvn)")])


def periodic_pwl(time, values):
    """One period as a PWL source that repeats it: 5 ns apart, and 50 ps apart within 3 ns of each edge."""
    edges = [20e-9, 20e-9 + PERIOD / 2]
    grid = np.union1d(np.arange(0, PERIOD, 5e-9), np.concatenate([edge + np.arange(-3e-9, 3e-9, 50e-12) for edge in edges]))
    grid = grid[(grid >= 0) & (grid < PERIOD)]
    points = [f"{t:.10e} {v:.6f}" for t, v in zip(grid, np.interp(grid, time, values))]
    return f"pwl({' '.join(points)} {PERIOD:.10e} {values[0]:.6f}) r=0"


def impedance_sources(prefix, plus, minus):
    """Half the differential AC test current into each of two nodes, held at VCM_IN for DC by large inductors."""
    return [f"l{prefix}_p {plus} {prefix}_vcm 1e9", f"l{prefix}_n {minus} {prefix}_vcm 1e9",
            f"v{prefix}_vcm {prefix}_vcm 0 {VCM_IN}",
            f"i{prefix}_p 0 {plus} dc 0 ac 0.5", f"i{prefix}_n 0 {minus} dc 0 ac -0.5"]


def temperature_loop(body, temperatures):
    """Control lines that repeat body at each temperature; $t in body is the temperature's index."""
    lines = []
    for index, temperature in enumerate(temperatures):
        lines.append(f"option temp={temperature}")
        lines += [line.replace("$t", str(index)) for line in body]
    return lines


def bridge_sweep(folder, vdd, temperatures=TEMPERATURES):
    """The bridge's transfer admittances from each drive output and its output impedance, at each temperature.

    Returns the drive's period (as drive_period) and, per temperature, the half-circuit transfer admittance from
    each output to (i_p - i_n)/2 at harmonics 1 to HARMONICS, and the half-circuit output impedance at the odd
    harmonics 1 to 2 LOAD_HARMONICS - 1.
    """
    period = drive_period(folder, vdd)
    lines = ["xbridge_p 0 dp 0 vpp vpn hwp_bridge", "vdrive_p dp 0 dc 0 ac 1",
             "vcurrent_pp vpp vcm_in 0", "vcurrent_pn vpn vcm_in 0",
             "xbridge_n 0 0 dn vnp vnn hwp_bridge", "vdrive_n dn 0 dc 0 ac 1",
             "vcurrent_np vnp vcm_in 0", "vcurrent_nn vnn vcm_in 0", f"vcm vcm_in 0 {VCM_IN}",
             "xzout 0 0 0 zp zn hwp_bridge"] + impedance_sources("zout", "zp", "zn")
    body = [f"ac lin {HARMONICS} 500k {HARMONICS * 0.5:.1f}Meg", "write transfer_$t.raw",
            f"ac lin {LOAD_HARMONICS} 500k {(2 * LOAD_HARMONICS - 1) * 0.5:.1f}Meg", "write zout_$t.raw"]
    lines += [".save i(vcurrent_pp) i(vcurrent_pn) i(vcurrent_np) i(vcurrent_nn) v(zp) v(zn)", ".control",
              "set num_threads=1"] + temperature_loop(body, temperatures) + ["rusage time", ".endc"]
    run_body(folder, "sweep", lines)
    results = []
    for index in range(len(temperatures)):
        transfer = rawfile.read(Path(folder) / f"transfer_{index}.raw")
        impedance = rawfile.read(Path(folder) / f"zout_{index}.raw")
        results.append({"temperature": temperatures[index],
                        "from_plus": (transfer["i(vcurrent_pp)"] - transfer["i(vcurrent_pn)"]) / 2,
                        "from_minus": (transfer["i(vcurrent_np)"] - transfer["i(vcurrent_nn)"]) / 2,
                        "z_out": impedance["v(zp)"] - impedance["v(zn)"]})
    return period, results


def bridge_startup(folder, vdd, period, cycles=STARTUP_CYCLES):
    """The bridge's demodulated charges in each cycle after the drive starts from rest, at the corner's temperature,
    into ideal virtual grounds."""
    time, plus, minus = period
    lines = [f"vdrive_p drvp 0 {periodic_pwl(time, plus)}", f"vdrive_n drvn 0 {periodic_pwl(time, minus)}",
             "xbridge 0 drvp drvn vgp vgn hwp_bridge",
             "vcurrent_p vgp vcm_in 0", "vcurrent_n vgn vcm_in 0", f"vcm vcm_in 0 {VCM_IN}",
             ".save v(drvp) i(vcurrent_p) i(vcurrent_n)", ".control", "set num_threads=1",
             f"tran 1n {cycles * PERIOD:.10e} 0 4n", "write startup.raw", "rusage time", ".endc"]
    run_body(folder, "startup", lines)
    record = rawfile.read(Path(folder) / "startup.raw")
    rises = crossings(record["time"], record["v(drvp)"], vdd / 2, rising=True)
    if len(rises) < cycles:
        sys.exit(f"the start-up run drove {len(rises)} cycles")
    current = (record["i(vcurrent_p)"] - record["i(vcurrent_n)"]) / 2
    return [bridge.demodulated_charges(record["time"], current, edge, STEP) for edge in rises[:-1]]


def integrator_ac(folder, vdd, temperatures):
    """The first integrator with its chopper held: half-circuit input impedance at the odd harmonics, and its
    transimpedance from the differential input current to OUTP - OUTN, at each temperature."""
    lines = ["vsupply vdd 0 {vdd}",
             "xrail vdd 0 vdda rst rsta hwp_rail", "xbias vdda 0 iopamp iota2 vcm_in vcm_out hwp_bias",
             "xload_ota2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             "vlogic_high logic_high 0 {vdd}",
             "xinvert_chopp logic_high 0 0 vdd vdd chopp sky130_fd_sc_hd__inv_1",
             "xinvert_chopn 0 0 0 vdd vdd chopn sky130_fd_sc_hd__inv_1",
             "xinvert_rst logic_high 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1",
             "xinvert_rstb 0 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_1",
             "xchopper vdda 0 chopp chopn inp inn outp outn c1i c1o c2i c2o hwp_chopper",
             "xcint vdda 0 c1i c1o c2i c2o inp inn outp outn vcm_in rst rstb hwp_cint",
             "xopamp vdda 0 inp inn outp outn vcm_out iopamp rst rsta hwp_opamp",
             # int2's sampling and feed-forward capacitors with their wire
             "cload_p outp 0 1p", "cload_n outn 0 1p",
             "lvgp inp vcm_in 1e9", "lvgn inn vcm_in 1e9", "lout outp outn 1e9",
             "iinp 0 inp dc 0 ac 0.5", "iinn 0 inn dc 0 ac -0.5",
             ".save v(inp) v(inn) v(outp) v(outn)", ".control", "set num_threads=1"]
    body = [f"ac lin {LOAD_HARMONICS} 500k {(2 * LOAD_HARMONICS - 1) * 0.5:.1f}Meg", "write integrator_$t.raw"]
    lines += temperature_loop(body, temperatures) + ["rusage time", ".endc"]
    run_body(folder, "integrator", lines)
    results = []
    for index in range(len(temperatures)):
        record = rawfile.read(Path(folder) / f"integrator_{index}.raw")
        results.append({"z_in": record["v(inp)"] - record["v(inn)"],
                        "transimpedance": record["v(outp)"] - record["v(outn)"]})
    return results


def integrator_steps(folder, vdd, used):
    """int1's output after each window of the drive, bridge and first integrator, with a fixed reference sequence.

    Three RST cycles with the drive running come first, as the control does; used[k] is 1 where window k + 1 takes
    the 120 degree reference. Returns v1 = OUTP - OUTN at RST's fall and at each later sampling instant.
    """
    release = (RESET_CYCLES * 12 + 0.5) * STEP  # the falling CLK edge in step 11, as the control releases RST
    count = RESET_CYCLES * 12 + 12 * len(used) + 3

    def drive(index):
        return index >= 1 and cycle_step(index)[1] <= 5

    def reference(index):
        cycle, step = cycle_step(index)
        start = 4 if RESET_CYCLES <= cycle < RESET_CYCLES + len(used) and used[cycle - RESET_CYCLES] else 2
        return index >= 1 and start <= step <= start + 5

    end = release + 12 * len(used) * STEP + 2 * STEP
    lines = clock_lines() + [
        ".options klu",
        f"vdrive drv 0 pwl({logic_wave(drive, count)})", f"vreference chop 0 pwl({logic_wave(reference, count)})",
        f"vreset rst_source 0 pwl(0 {{vdd}} {release:.10e} {{vdd}} {release + 0.2e-9:.10e} 0)",
        "xbuffer_rst rst_source 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2",
        "xinvert_rst reset 0 0 vdd vdd reset_b sky130_fd_sc_hd__inv_2",
        "xdrive vdd 0 clk drv chop drvp drvn chopp chopn hwp_drive",
        "xcore vdd 0 drvp drvn chopp chopn reset reset_b vgp vgn vgp vgn v1p v1n vcm_in vcm_out iota2 hwp_core",
        "xload_ota2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        # int2's sampling and feed-forward capacitors with their wire, and the reset wire
        "cload_p v1p 0 0.8p", "cload_n v1n 0 0.8p", "cwire_reset reset 0 40f", "cwire_reset_b reset_b 0 40f",
        ".save v(v1p) v(v1n)", ".control", "set num_threads=1", f"tran 1n {end:.10e} 0 5n",
        "write steps.raw", "rusage time", ".endc"]
    run_body(folder, "steps", lines, levels=("hwp_core",))
    record = rawfile.read(Path(folder) / "steps.raw")
    moments = release + 12 * STEP * np.arange(len(used) + 1)
    return np.interp(moments, record["time"], record["v(v1p)"] - record["v(v1n)"])


def model_corner(folder, vdd, temperature, integrator_run=True, temperatures=TEMPERATURES, noise=True):
    """The model's parameters at this corner or sample, from its block runs.

    A short drive run and the bridge's and integrator's AC runs come first. With integrator_run, a transient of the
    drive, bridge and first integrator then gives the edge charges, the first window's extra change and int1's
    reset level, a run of the bridge from rest its start-up, the comparator run the offset and, with noise, the
    .noise run the noise estimate. The integrator's AC runs take every other temperature, and its impedances are
    interpolated between them.
    """
    from model import blocks, modulator, sensor

    temperatures = sorted(set(temperatures) | {temperature})
    period, sweep = bridge_sweep(folder, vdd, temperatures)
    taken = sorted(set(temperatures[::2]) | {temperatures[-1], temperature})
    integrator = integrator_ac(folder, vdd, taken)
    z_in = sensor.interpolate(taken, [load["z_in"] for load in integrator], temperatures)
    transimpedance = sensor.interpolate(taken, [load["transimpedance"] for load in integrator], temperatures)
    charges = np.array([sensor.steady_charges(period, transfer, load) for transfer, load in zip(sweep, z_in)])
    gains = np.array([sensor.integrator_gain(load) for load in transimpedance])
    corner = sensor.Corner(np.array(temperatures, float), charges, gains, temperature)
    if integrator_run:
        # A sequence at the bridge's balance keeps int1 near zero, as in a conversion. Within such a run a leak
        # cannot be told from the steps, and none is fitted: the closed-loop runs put it at 0.5 % a window.
        own = temperatures.index(temperature)
        used = np.concatenate([[0], modulator.reference_sequence(1 - sensor.balance(corner), INTEGRATOR_WINDOWS - 1)])
        v1 = integrator_steps(folder, vdd, used)
        corner.edge, corner.first_window = sensor.fit_edge(charges[own], gains[own], v1, used)
        corner.v1_reset = v1[0]
        # the charges of the first windows of a conversion from a parked drive, against the steady ones, into a short
        steady = sensor.steady_charges(period, sweep[own])
        cycles = bridge_startup(folder, vdd, period)
        corner.startup = np.array([[window[2], window[4]] for window in cycles[PARKED_CYCLES:]]) - steady
        corner.comparator_offset = blocks.comparator_offset(folder, vdd).model_offset
        if noise:
            corner.noise = blocks.noise(folder, vdd).sigma_window
    return corner
