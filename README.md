# hacwienphase

hacwienphase is a resistor-based temperature sensor IP for SKY130 (sky130A), meant for hot-spot readout on processor and accelerator dies. A fully differential Wien bridge of res_generic_po resistors and cap_mim_m3_1 capacitors is driven by a 500 kHz square wave. Its phase follows the resistors' temperature coefficient, and a second-order phase-domain delta-sigma modulator reads it: a continuous-time first integrator with the chopper in its feedback path, a switched-capacitor second integrator with a feed-forward path, and a StrongARM comparator whose bitstream picks the 60 or 120 degree reference for the next cycle. An incremental sinc2 decimator sums the windows' references over 5000 drive cycles in precise mode (10 ms) or 500 in fast mode (1 ms). Against supply ripple from neighbouring logic, the op-amp, the bias and the switches' wells run from VDDA, filtered from VDD inside the core, and the drive from its own filtered supply (Supply rejection). The IP runs from 1.62 to 1.98 V and from -40 to 125 C.

```
 CLK 6 MHz --> control (rtl/hwp_control.sv) --> DRV, CHOP, PHI1, PHI2, LATCH, RST
                     ^ BS                        |
                     |                           v  kit cells
 hwp_drive (filtered VDRV, retimed) -> hwp_core: hwp_bridge -> virtual grounds VGP, VGN
                                                 hwp_opamp + hwp_chopper + hwp_cint -> v1, hwp_bias
                                                 hwp_rail: VDDA for hwp_opamp, hwp_bias and the switch wells
 v1 -> hwp_int2 + hwp_ota2 -> v2 -> hwp_comparator (v2 + v1 held) -> BS
```

The circuit is hand-written SPICE in cells/, one block a file, with each device's size and its reason beside it. hwp_core (bridge, op-amp, chopper, integrating capacitors, bias, rail) is the drawn core: layout/hwp_core.tcl, one Magic script run by `make`, draws its six leaves from the kit's device generators and assembles them, and every bench simulates the leaves from their extraction. hwp_top (hwp_drive, hwp_core, second integrator, OTA2, comparator and the kit-cell interface to the logic) is the level above. The control logic is synthesisable SystemVerilog; every whole-circuit transient runs it in Icarus through ngspice's d_cosim, and the supply bench runs it as Yosys-synthesised sky130_fd_sc_hd cells on transistors. The Python model in model/ is cycle-exact to the logic and takes every parameter from block simulations that the bench using it runs at its own corner (Behavioural model). Of the documents in doc/, the [datasheet](doc/datasheet.md) describes the IP for its user, Block interfaces gives the ports and the timing, Behavioural model the model and its parameters, Departures from the plan lists where the circuit departs from the plan, Design review the review findings with their tests, and Design failures what failed on the way and why.

![Drawn core](doc/plots/hwp_core_layout.png)

The drawn core (made by doc/plots/plot_layout.py from build/layout/hwp_core.gds) is 541 by 325 um: the bias above the bridge on the left, the integrating capacitors above the chopper and the op-amp in the middle, and the rail's 272 pF of gate capacitance in fourteen rows on the right, beside the integrating capacitors and not under them.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 6 MHz clock; a drive cycle is 12 periods |
| RST_N | input | asynchronous reset of the control, active low |
| EN | input | converts continuously while high; the drive stops while low |
| MODE | input | 0 precise (5000 cycles), 1 fast (500 cycles), sampled at the start of a conversion |
| BS | output | bitstream, registered at the start of step 2 of each cycle |
| DATA[23:0] | output | sinc2 result of the last complete conversion, sum over k of (N - k + 1) R(k) with R(k) = 1 where window k took the 60 degree reference |
| DONE | output | high for one CLK period after DATA changes |

## Results

The psr and psr_mismatch figures are from make psr-sweep at commit 45a2813 (Supply rejection), and int1_swing's from its run at 43646ff. The other figures are from the sign-off run of .ci/run on a clean clone of commit ee90c18, before the filtered rail was built (hacwienphase SIGNOFF OPEN with every open item in signoff/pending, hacwienphase_core SIGNOFF PASS). "Extracted leaves" means that the bench simulated the drawn leaves it holds (of hwp_bridge, hwp_opamp, hwp_chopper, hwp_cint and hwp_bias) from their extraction, with capacitance only, and every other block and kit cell from its schematic; signoff reports such a row as met on the schematic, because part of the deck is schematic. "Model" means the behavioural model, whose parameters come from block runs at the same corner on the extracted leaves. "Assembled core" means the extraction of the whole drawn hwp_core. The [datasheet](doc/datasheet.md) gives the same results for the IP's user, with its curves.

| Row | Limit | Worst | Where | Range | Simulated on | Status |
|---|---|---|---|---|---|---|
| opamp_gbw | at least 8 MHz | 9.21 MHz | ss_cold | 9.21 to 19.78 | extracted leaves | met |
| opamp_pm | at least 55 deg | 58.04 deg | ff_hot | 58.04 to 68.55 | extracted leaves | met |
| opamp_cm_pm | at least 45 deg | 76.96 deg | ff_hot | 76.96 to 80.66 | extracted leaves | met |
| int1_swing | at most 6 dB | 5.11 dB | ss_cold | ss_cold only | extracted leaves | met |
| int1_zin | at most 1 % | 0.954 % | ss_cold | 0.654 to 0.954 | extracted leaves | met |
| ota2_pm | at least 55 deg | 89.09 deg | ff_hot | 89.09 to 99.67 | schematic OTA2, int2 and comparator, extracted bias | met |
| ota2_cm_pm | at least 45 deg | 70.64 deg | ss_cold | 70.64 to 74.11 | schematic OTA2, int2 and comparator, extracted bias | met |
| bias_start | at most 20 us | 0 us | all | 0 | extracted leaf | met |
| modulator_typical | at most 2 | 1 (18 ones against the model's 19) | tt | tt only | extracted leaves and model | met |
| modulator_ones | at most 2 | 1 | tt | 1, 0 (13 of 13), 0 (24 of 24) | extracted leaves and model | met |
| modulator_int1_clip | at least 0 mV | 417.9 mV | ss_cold | 417.9 to 516.0 | extracted leaves | met |
| modulator_int2_clip | at least 0 mV | 370.3 mV | ss_cold | 370.3 to 531.9 | extracted leaves | met |
| psr | at most 0.02 deg | 0.0106 deg (psr bench, CLK buffer on a clean supply) | ss_cold | 0.0054 to 0.0106 | extracted leaves | met |
| psr_mismatch | at most 0.02 deg | 0.0095 deg (psr bench, CLK buffer on a clean supply) | tt, sample 3 | 0.0045 to 0.0095 | extracted leaves | met |
| resolution_precise | at most 5 mK | 2.27 mK | ss_cold | 1.84 to 2.27 | model | met |
| resolution_fast | at most 25 mK | 7.87 mK | ss_cold | 6.10 to 7.87 | model | met |
| supply_current | at most 80 uA | 75.48 uA (logic 2.09) | tt | tt only | extracted leaves, logic as kit cells | met |
| inaccuracy (stretch) | within 0.5 C, 3 sigma | 1.31 C | ss_cold | -0.60 to 1.31 | model, ten samples a corner | not met, gates nothing |
| resolution_fom (stretch) | at most 15 pJ K^2 | 4.90 pJ K^2 | tt | tt only | model | met |
| logic_bench | 0 failures | 0 of 28164 checks | | once | RTL in Icarus | met |
| logic_reset | 0 unknown outputs | 0 | | once | RTL in Icarus | met |
| logic_route | 0 violations | 0 | | once | stock OpenROAD flow, sky130hd | met |
| logic_setup | at least 0 ns | 47.52 ns | slow | slow and fast, 5 % derate | routed netlist in OpenSTA | met |
| logic_hold | at least 0 ns | 0.226 ns | fast | slow and fast, 5 % derate | routed netlist in OpenSTA | met |
| opamp_gbw, core | at least 8 MHz | 9.12 MHz | ss_cold | 9.12 to 19.55 | assembled core | met |
| opamp_pm, core | at least 55 deg | 57.96 deg | ff_hot | 57.96 to 68.14 | assembled core | met |
| int1_zin, core | at most 1 % | 0.950 % | ss_cold | 0.652 to 0.950 | assembled core | met |
| int1_settling, core | at most 1 mV | 0.060 mV | ff_hot | 0.008 to 0.060 | assembled core | met |
| int1_reset, core | at most 0.2 fC | 0.056 fC | ss_cold | 0.005 to 0.056 | assembled core | met |

The assembled core passes DRC and LVS, and the three planted faults (a Miller capacitor drawn too small, a bridge segment on the wrong node, an off-by-one in the conversion's cycle count) were caught in the same run. The fourth, a circuit slip that moves a figure of the model, is not built and stands in signoff/pending. The run took 147.5 processor minutes and 55 minutes of wall time with four benches at a time on 8 cores: modulator 46.0, psr 41.2, supply 27.7, resolution 8.4, the core configuration's benches 9.6, the OpenROAD flow 5.5, inaccuracy 5.4, the rest (builds, layout checks, AC benches, tests, the logic bench and reset test, faults) 3.7.

`signoff run --release` was run on both configurations at commit ee90c18 (the working tree differed from it in documentation only). hacwienphase_core: SIGNOFF PASS. hacwienphase: SIGNOFF FAIL. psr and psr_mismatch were open in that run, before the filtered rail; they are met now (Supply rejection). The item still open stands in signoff/pending:

| Item | Open because |
|---|---|
| goals psr.null_deg | the tool's goals read only row figures, so this goal measures nothing; the psr bench fails above 0.002 degrees itself and read at most 0.000304 (ss_cold) |

The project's own pending items, which the tool does not judge, are the unbuilt planted model fault (fault_model), the stretch row inaccuracy (1.31 C against 0.5 C), the second integrator's block bench at one crossed corner, and int1_swing at two crossed corners, 6.01 dB at ss_hot and 9.34 dB at ff_hot_passives_high against 6 in make crossed-corners at 43646ff (Crossed corners).

![Modulator at tt](doc/plots/modulator_tt.png)

The whole circuit at tt in the same run (made by doc/plots/plot_modulator.py from the modulator bench's closed.raw): the first and second integrators' differential outputs and the bitstream over the 40 drive cycles after RST.

## Use

The design needs ngspice 45 with d_cosim and Icarus, Icarus Verilog, Yosys with read_slang, Magic, OpenROAD with its stock flow scripts under $FLOW_HOME, the sky130A kit under $PDK_ROOT, Python 3 with the packages in requirements.txt, and the sign-off command `signoff`, which judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Build the logic for d_cosim and as kit cells and draw the core, then run the whole sensor at one corner:

    python3 -m pip install -r requirements.txt && make
    signoff sim signoff/hacwienphase.toml modulator --corner tt

Run the tests of the model and the measurements, and the full sign-off of both configurations: signoff/hacwienphase.toml holds every locked row on the extracted leaves, and signoff/hacwienphase_core.toml checks the assembled core's layout and its own rows on its extraction.

    make test
    signoff run signoff/hacwienphase.toml
    signoff run signoff/hacwienphase_core.toml

Sweeps too long for CI are make targets whose recorded results the documents cite: `make psr-sweep` runs every ripple timing of the supply-rejection bench at each corner and in the five mismatch samples at tt and records them in the Supply-rejection sweep, with the worst timings that CI runs in benches/psr/worst.csv; `make psr-whole` checks the psr bench's split of core and drive against one deck of both at each corner's worst timing; `make crossed-corners` runs each block's shortest bench and the modulator at four crossed corners (Crossed corners); `make int2-transfer` runs the second integrator's block bench; `make temperature-map` refits the fixed temperature map, model/temperature_map.csv, from the inaccuracy bench at the three corners. .ci/run builds everything, runs the tests and both sign-offs, and prints signoff/pending, each bench's processor time, the run's wall time and its processor time.
