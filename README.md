# hacwienphase

hacwienphase is a resistor-based temperature sensor IP for SKY130 (sky130A), meant for hot-spot readout on processor and accelerator dies. A fully differential Wien bridge of res_generic_po resistors and cap_mim_m3_1 capacitors is driven by a 500 kHz square wave. Its phase follows the resistors' temperature coefficient, and a second-order phase-domain delta-sigma modulator reads it: a continuous-time first integrator with the chopper in its feedback path, a switched-capacitor second integrator with a feed-forward path, and a StrongARM comparator whose bitstream picks the 60 or 120 degree reference for the next cycle. A sinc2 decimator will count 5000 drive cycles in precise mode (10 ms) or 500 in fast mode (1 ms). The IP runs from 1.62 to 1.98 V and from -40 to 125 C.

```
 CLK 6 MHz --> control (rtl/hwp_control.sv) --> DRV, CHOP, PHI1, PHI2, LATCH, RST
                     ^ BS                        |
                     |                           v  kit cells
 hwp_drive (filtered VDRV, retimed) -> hwp_bridge -> virtual grounds INP, INN
 hwp_opamp + hwp_chopper + hwp_cint (first integrator) -> v1 -> hwp_int2 + hwp_ota2 -> v2
 hwp_comparator (v2 + v1 held) -> BS          hwp_bias: constant gm on res_generic_po, VCM_IN, VCM_OUT
```

The circuit is hand-written SPICE in cells/, one block a file, with each device's size and its reason beside it. hwp_core (drive, bridge, op-amp, chopper, integrating capacitors, bias) and hwp_top (hwp_core, second integrator, OTA2, comparator and the kit-cell interface to the logic) are the levels above the leaves. The control logic is synthesisable SystemVerilog; every whole-circuit transient runs it in Icarus through ngspice's d_cosim, and the supply bench runs it as Yosys-synthesised sky130_fd_sc_hd cells on transistors. The Python model in model/ is cycle-exact to the logic and takes its parameters from block simulations at the same corner. doc/interfaces.md gives the leaf ports and the timing, and doc/departures.md lists where the circuit departs from the plan.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 6 MHz clock; a drive cycle is 12 periods |
| RST_N | input | asynchronous reset of the control, active low |
| EN | input | converts continuously while high; the drive stops while low |
| MODE | input | 0 precise (5000 cycles), 1 fast (500 cycles), sampled at the start of a conversion |
| BS | output | bitstream, registered at the start of step 2 of each cycle |
| DATA[23:0], DONE | output | sinc2 result and its strobe; not built yet |

## Results

All figures below come from the schematic (no block is drawn yet), with junction areas and estimated wire loads, in the `signoff run` of .ci/run on a clean clone of commit 4b37db2, except where the run is named otherwise. The model's figures are its own and are labelled so. signoff/pending lists every row that is not met or not built, with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| First op-amp loop, GBW | at least 8 MHz | 15.6 | 11.0 | 18.0 | schematic |
| First op-amp loop, phase margin | at least 55 deg | 64.7 | 69.9 | 58.5 | schematic |
| First op-amp CMFB, phase margin | at least 45 deg | 72.2 | 78.3 | 61.5 | schematic |
| int1 gain drop at 250 mV from the rails | at most 6 dB at ss_cold | 3.6 (1) | 4.2 | 4.5 (1) | schematic |
| int1 input impedance at 500 kHz | at most 1 % of R_WB | 0.76 | 0.91 | 0.74 | schematic |
| OTA2 loop, phase margin | at least 55 deg | 90.7 | 95.9 | 89.6 | schematic |
| OTA2 CMFB, phase margin | at least 45 deg | 75.2 | 73.4 | 76.2 | schematic |
| Bias start-up, settling after VDD reaches 1.62 V | at most 20 us | 0 | 0 | 0 | schematic |
| Modulator, ones count against the model over 40 cycles | at most 2 | 0 (19 and 19) | 1 (13 and 12) | 0 (24 and 24) | schematic and model |
| Modulator, int1 margin to its linear range | at least 0 mV | 458 | 351 | 519 | schematic |
| Modulator, int2 margin to its linear range | at least 0 mV | 457 | 329 | 499 | schematic |
| Virtual-ground level one cycle after RST, and drift to cycle 40 | none (0.55 V nominal) | 0.550 V, +0.6 mV | 0.498 V, -4.5 mV | 0.606 V, -1.2 mV | schematic |
| Supply rejection, one of eight ripple cases (delay 0, ground in phase) | at most 0.02 deg (row not measured) | 0.013 | 0.025 | 0.003 (2) | schematic |
| Supply rejection with mismatch, one ripple case, five samples | at most 0.02 deg (row not measured) | 0.006 to 0.024 | | | schematic |
| Supply current, synthesised control on transistors | at most 80 uA at tt | 69.9 (68.3 with the control in d_cosim) | 49.8 (3) | 109 (3) | schematic |
| Resolution, precise and fast; inaccuracy; FoM | 5 mK, 25 mK; 0.5 C; 15 pJ K^2 | not built | | | model |
| Logic bench, reset test, flow | | not built | | | |

(1) From `signoff sim signoff/hacwienphase.toml int1_swing --corner tt` (and ff_hot) on the same circuit; the row is held at ss_cold only.

(2) The psr bench exits with an error at ff_hot because its null case, two identical copies on clean rails, reads 0.059 degrees there, above the 0.002 degrees that the deck must resolve.

(3) From `signoff sim signoff/hacwienphase.toml supply` at that corner on the same circuit; the row is held at tt only. At ff_hot the bias currents, which follow 1/R, and leakage raise the current.

The plot below shows the whole-circuit run at tt from the same sign-off run (made by doc/plots/plot_modulator.py from its closed-loop raw file): the first and second integrator outputs and the bitstream over the 40 counted cycles.

![Modulator at tt](doc/plots/modulator_tt.png)

## Use

The design needs ngspice 45 with d_cosim and Icarus, Icarus Verilog, Yosys with read_slang, the sky130A kit under $PDK_ROOT, Python 3 with the packages in requirements.txt, and the sign-off command `signoff`, which judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Build the logic for d_cosim and as kit cells, then run the whole sensor at one corner:

    python3 -m pip install -r requirements.txt && make
    signoff sim signoff/hacwienphase.toml modulator --corner tt

Run the tests of the model and the measurements, and the full sign-off:

    make test
    signoff run signoff/hacwienphase.toml

`make psr-all` runs all eight ripple cases of the supply-rejection bench at each corner, which takes too long for CI. .ci/run builds everything, runs the tests and the sign-off, and prints signoff/pending and each bench's processor time.
