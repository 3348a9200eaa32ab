# hacwienphase datasheet

hacwienphase is a resistor-based temperature sensor for SKY130 (sky130A), for hot-spot readout beside switching logic on processor and accelerator dies. A Wien bridge of res_generic_po resistors and cap_mim_m3_1 capacitors, driven at 500 kHz, shifts the phase of its output current with the resistors' temperature coefficient. A second-order phase-domain delta-sigma modulator reads that phase against two references, 60 and 120 degrees after the drive, and an incremental sinc2 decimator turns the bitstream into a 24-bit result after 5000 drive cycles (precise mode, 10 ms) or 500 (fast mode, 1 ms). It runs from one supply of 1.62 to 1.98 V and from -40 to 125 C.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, for the analog blocks and the logic |
| CLK | input | 6 MHz; one drive cycle is 12 periods |
| RST_N | input | asynchronous reset of the control, active low |
| EN | input | converts continuously while high; the drive stops while it is low |
| MODE | input | 0 precise (5000 cycles, 10 ms), 1 fast (500 cycles, 1 ms); sampled when a conversion starts |
| DATA[23:0] | output | result of the last complete conversion |
| DONE | output | high for one CLK period after DATA changes |
| BS | output | bitstream, for test |

## Timing

| Phase | Drive cycles (2 us each) |
|---|---|
| power-up wait after RST_N rises | 10, the drive running in the last 3 |
| reset before the first conversion | 3 after the wait, 6 when EN rises later |
| conversion | 5000 or 500 |
| reset between conversions | 3 |

A precise conversion therefore delivers a result every 5003 drive cycles (10.006 ms) and a fast one every 503 (1.006 ms). DATA changes at the CLK edge that starts step 11 of a conversion's last window, and DONE is high for one CLK period, in the step 0 that follows. A conversion that EN ends early writes nothing. MODE may change at any time and takes effect at the next conversion.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| CLK | 6 MHz, from the SoC's clock through a kit clock buffer |

## Use

D = DATA / (N (N + 1) / 2), with N = 5000 or 500, is the share of drive cycles that took the 60 degree reference. A fixed third-order map (model/temperature_map.csv, in the variable ln u of the Behavioural model) converts D to temperature, and a two-point fit removes each part's offset and gain: measure D at two known temperatures (-25 and 110 C give the smallest residual over the range), and correct the mapped temperature linearly through both. The untrimmed map is off by the process spread of the bridge's RC product, hundreds of kelvin. The first window after each reset integrates a little less charge than the later ones (Design failures, First window after RST short), a 1/N offset, so each mode needs its own two-point fit.

## Results

Every figure below but supply rejection is from the sign-off run of .ci/run on a clean clone of commit ee90c18, before the filtered rail was built, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, slow devices, high resistors and capacitors) and ff_hot (1.98 V, 125 C, fast devices, low resistors and capacitors), and in ten mismatch samples at each corner for the inaccuracy. "Model" figures come from the behavioural model, whose parameters are block simulations at that corner on the drawn blocks' extraction; "transistors" figures from ngspice runs of the whole circuit with the drawn blocks extracted and the rest schematic; "extracted core" from the assembled core's extraction.

| Figure | Limit | tt | Worst | Where | Source |
|---|---|---|---|---|---|
| Resolution, precise (10 ms) | at most 5 mK rms | 1.92 mK | 2.27 mK | ss_cold | model, noise estimated from .noise |
| Resolution, fast (1 ms) | at most 25 mK rms | 7.31 mK | 7.87 mK | ss_cold | model, noise estimated from .noise |
| Figure of merit, precise | at most 15 pJ K^2 (stretch) | 4.90 pJ K^2 | 7.95 pJ K^2 | ff_hot | model, with the analog blocks' energy from a transistor run |
| Inaccuracy after a two-point fit, 3 sigma | 0.5 C (stretch) | -0.31 C | 1.31 C, not met | ss_cold | model |
| Supply current | at most 80 uA | 75.48 uA (logic 2.09 uA) | | tt only | transistors, the logic as kit cells |
| Ones over 40 cycles against the model | within 2 | 18 against 19 | 1 | tt | transistors and model |
| Integrator margins to their linear range | at least 0 mV | 480.6 and 468.8 mV | 417.9 and 370.3 mV | ss_cold | transistors |
| Supply rejection, 100 mV at 20 MHz | at most 0.02 degrees | 0.0054 degrees | 0.0106 degrees, met | ss_cold | drawn blocks extracted, core and drive simulated apart (psr bench) |
| Supply rejection, five mismatch samples at tt | at most 0.02 degrees | | 0.0095 degrees, met | tt, sample 3 | drawn blocks extracted, core and drive simulated apart (psr bench) |
| First integrator's loop, unity gain and phase margin | at least 8 MHz and 55 degrees | | 9.12 MHz, 57.96 degrees | ss_cold, ff_hot | extracted core |
| Integrator input impedance at 500 kHz | at most 1 % of R_WB | | 0.950 % | ss_cold | extracted core |
| Conversion from a parked drive against a steady one, fast mode | at most 2.5 mK (design review) | 0.82 mK | 1.77 mK | ss_cold | model |
| Modes against each other at one temperature | under 2e-5 of full scale (design review) | 6.5e-5 | 3.2e-4, not met | ss_cold | model, with the first window after RST from a block run |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | RTL in Icarus |
| Routing violations, worst setup and hold slack | 0, at least 0 ns | 0, 47.52 ns, 0.226 ns | | slow and fast corners, 5 % derate | stock OpenROAD flow on sky130hd |

Each corner's inaccuracy is the 3 sigma bound of its ten samples about their mean (-0.27 C at tt, 0.98 C at ss_cold, -0.53 C at ff_hot). The analog blocks draw 73.6 uA at tt, 50.9 uA at ss_cold and 118.4 uA at ff_hot in the model's energy runs. A precise conversion takes 1.32 uJ at tt. The supply-rejection figures are the worst ripple timings of make psr-sweep at commit 45a2813 (Supply rejection), in the psr bench, whose CLK buffer runs from a clean supply, so the clock buffer's ripple-dependent delay is left out of the figure.

## Curves

![mu over temperature](plots/mu_over_temperature.png)

mu, the share of 120 degree windows, over temperature at the three corners, from the noise-free precise conversions of `make temperature-map` at commit 9cf5151 (the run that fitted the map). Its slope is 5.6e-4 to 6.8e-4 per kelvin.

![Error after the two-point fit](plots/inaccuracy.png)

The error after the fixed map and a two-point fit at -25 and 110 C, in each of the ten mismatch samples at each corner of the sign-off run. The corners' curvatures differ, so a map fixed over them leaves up to about 1 C at ss_cold.

![Resolution](plots/resolution.png)

Resolution in both modes at each corner: the rms of 100 seeded modelled conversions, through the bridge's slope at that corner, in the sign-off run.

![Modulator at tt](plots/modulator_tt.png)

The whole circuit at tt in the sign-off run: int1 and int2 differential outputs and the bitstream over the 40 drive cycles after RST. The plots are made by doc/plots/plot_datasheet.py and doc/plots/plot_modulator.py from that run's logs and raw file.

## Layout

![Drawn core](plots/hwp_core_layout.png)

The drawn core (bridge, first integrator with its chopper and integrating capacitors, bias, and the rail that filters their supply) is 541 by 325 um, drawn by layout/hwp_core.tcl from the kit's device generators; doc/plots/plot_layout.py makes the plot from build/layout/hwp_core.gds. The rail's gate capacitance fills the right-hand 130 um. The drive, the second integrator, the comparator and the logic are schematic and synthesised kit cells.
