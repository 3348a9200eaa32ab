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

A precise conversion therefore delivers a result every 5003 drive cycles (10.006 ms) and a fast one every 503 (1.006 ms). DATA changes at the CLK edge that starts step 11 of a conversion's last window, and DONE is high in the following CLK period. A conversion that EN ends early writes nothing. MODE may change at any time and takes effect at the next conversion.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| CLK | 6 MHz, from the SoC's clock through a kit clock buffer |

## Use

D = DATA / (N (N + 1) / 2), with N = 5000 or 500, is the share of drive cycles that took the 60 degree reference. A fixed third-order map (model/temperature_map.csv, in the variable ln u of the Behavioural model) converts D to temperature, and a two-point fit removes each part's offset and gain: measure D at two known temperatures (-25 and 110 C give the smallest residual over the range), and correct the mapped temperature linearly through both. The untrimmed map is off by the process spread of the bridge's RC product, hundreds of kelvin. The first window after each reset integrates a little less charge than the later ones (Design failures, First window after RST short), a 1/N offset, so each mode needs its own two-point fit.

## Results

FIGURES

## Curves

CURVES

## Layout

![Drawn core](plots/hwp_core_layout.png)

The drawn core (bridge, first integrator with its chopper and integrating capacitors, bias) is 405 by 325 um, drawn by layout/hwp_core.tcl from the kit's device generators; doc/plots/plot_layout.py makes the plot from build/layout/hwp_core.gds. The drive, the second integrator, the comparator and the logic are schematic and synthesised kit cells.
