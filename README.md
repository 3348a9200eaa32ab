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

RESULTS_TABLE

## Use

The design needs ngspice 45 with d_cosim and Icarus, Icarus Verilog, Yosys with read_slang, the sky130A kit under $PDK_ROOT, Python 3 with the packages in requirements.txt, and the sign-off command `signoff`, which judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Build the logic for d_cosim and as kit cells, then run the whole sensor at one corner:

    python3 -m pip install -r requirements.txt && make
    signoff sim signoff/hacwienphase.toml modulator --corner tt

Run the tests of the model and the measurements, and the full sign-off:

    make test
    signoff run signoff/hacwienphase.toml

`make psr-all` runs all eight ripple cases of the supply-rejection bench at each corner, which takes too long for CI. .ci/run builds everything, runs the tests and the sign-off, and prints signoff/pending and each bench's processor time.
