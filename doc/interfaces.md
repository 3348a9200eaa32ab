# Block interfaces

Port orders of the leaf cells and of the two levels above them. Each is one file, cells/NAME.spice, holding
`.subckt NAME` with these ports. The logic's outputs reach the analog blocks through kit cells (sky130_fd_sc_hd)
simulated as transistors. hwp_bridge, hwp_opamp, hwp_chopper, hwp_cint, hwp_bias and hwp_rail are drawn
(layout/hwp_core.tcl) and simulated from their extraction; hwp_core is drawn as their assembly.

| Cell | Ports |
|---|---|
| hwp_bias | VDD VSS IOPAMP IOTA2 VCM_IN VCM_OUT |
| hwp_rail | VDD VSS VDDA RST RSTA |
| hwp_drive | VDD VSS CLK DRV CHOP DRVP DRVN CHOPP CHOPN |
| hwp_bridge | VSS DRVP DRVN INP INN |
| hwp_opamp | VDD VSS INP INN OUTP OUTN VCM_OUT IBIAS RST RSTB |
| hwp_chopper | VDD VSS CHOPP CHOPN INP INN OUTP OUTN C1I C1O C2I C2O |
| hwp_cint | VDD VSS C1I C1O C2I C2O INP INN OUTP OUTN VCM_IN RST RSTB |
| hwp_ota2 | VDD VSS INP INN OUTP OUTN VCM_OUT PHI1 PHI1B PHI2 PHI2B IBIAS |
| hwp_int2 | VDD VSS V1P V1N GP GN OP ON HP HN VCM_IN VCM_OUT PHI1 PHI1B PHI2 PHI2B RST RSTB |
| hwp_comparator | VDD VSS LATCH INP INN FFP FFN BS BSB |
| hwp_core | VDD VSS DRVP DRVN CHOPP CHOPN RST RSTB VGP VGN INP INN OUTP OUTN VCM_IN VCM_OUT IOTA2 |
| hwp_top | VDD VSS CLK DRV CHOP PHI1 PHI2 LATCH RST BS |

hwp_core holds the bridge, chopper, op-amp, integrating capacitors, bias and rail. The rail's output VDDA supplies
the op-amp and the bias and carries the chopper's and the integrating capacitors' pmos wells; only the rail's filter
resistor sits on the core's VDD. Its virtual grounds (VGP, VGN) and the
op-amp's inputs (INP, INN) are separate ports, joined in hwp_top, so that a bench can break the loop at the core's
boundary. hwp_top holds hwp_drive, hwp_core, the second integrator, OTA2, the comparator and the kit-cell buffers.

## Signals

| Signal | Meaning |
|---|---|
| IOPAMP, IOTA2 | bias currents sunk by hwp_bias (NMOS mirror drains); each consumer holds the diode-connected PMOS at its pin |
| VDDA | the op-amp's and the bias's supply inside hwp_core, VDD through about 1 kOhm with 272 pF of gate capacitance to VSS; 43 to 81 mV below VDD |
| RSTA | RST inverted on VDDA, for the op-amp's reset gates (RSTB, from hwp_top's inverter on VDD, serves the integrating capacitors' reset switches) |
| VCM_IN | 11/36 of VDDA (0.53 V at tt), level of the virtual grounds and of the OTA2 inputs |
| VCM_OUT | VDDA/2, output common mode of both amplifiers |
| DRV, CHOP | logic-level drive and reference from the control, retimed in hwp_drive on the falling CLK edge by one flip-flop each, whose two outputs feed the two sides of the pair |
| DRVP, DRVN | bridge drive, DRVP = DRV |
| CHOPP, CHOPN | retimed reference and its complement, on the drive supply |
| C1I, C1O, C2I, C2O | plates of the two integrating capacitors, I on the virtual-ground side and O on the op-amp output side |
| GP, GN, OP, ON | OTA2 inputs (virtual grounds) and outputs |
| HP, HN | int1 output held on the feed-forward capacitors from the end of PHI1 |

## Conventions

The op-amp gives OUTP - OUTN = A (INP - INN); Cint therefore connects INP to OUTN and INN to OUTP.
With CHOPP low, capacitor 1 sits between INP and OUTN and capacitor 2 between INN and OUTP; with CHOPP high they are exchanged, plate for plate (C1I on INN, C1O on OUTP, C2I on INP, C2O on OUTN).
The comparator gives BS = 1 when (INP - INN) + (FFP - FFN) x a > 0, with a the feed-forward weight set by its two input pairs.

## Bias currents

| Pin | Current at tt | Tracks |
|---|---|---|
| IOPAMP | 5 uA sunk | constant gm on res_generic_po, so gm of a pfet_01v8_lvt at the bias core's current density follows 1/R_WB |
| IOTA2 | 2 uA sunk | the same |

## Timing

A drive cycle is 12 CLK periods (steps 0 to 11, 167 ns each); the control changes its outputs on the rising CLK edge.
DRV is high in steps 0 to 5, CHOP in steps p to p+5 (p = 2 or 4), PHI1 in 8 to 10, PHI2 in 0, LATCH rises at step 1 and falls at step 7.
RST falls at the falling CLK edge in step 11, the instant at which int1 is sampled, so every window is 12 steps.
hwp_drive retimes DRV and CHOP on the falling CLK edge, so the bridge and the chopper run half a step behind PHI1, PHI2 and LATCH.
int1 is therefore sampled (PHI1 falling) half a step after the reference has fallen, and BS is registered at the rising edge that starts step 2.

## Conversion sequence

| Phase | Drive cycles | Drive | RST |
|---|---|---|---|
| power-up wait | 10 after RST_N rises; the drive runs in the last three while EN is high | parked, then running | held |
| reset after a parked drive | 3 after the wait, 6 when EN rises from idle | running | held |
| conversion | 5000 (MODE 0) or 500 (MODE 1), MODE sampled at its start | running | released |
| reset between conversions | 3 | running | held |
| idle (EN low) | any | parked | held |

A conversion that starts with the drive parked therefore sees six drive cycles before its first window, so the bridge's
slow pole has settled. The first window takes the 60 degree reference; window k + 1 takes the reference that BS(k)
chose. DATA changes at the rising edge that starts step 11 of the conversion's last window, and DONE is high for the
next step 0, one CLK period. DATA = sum over k of (N - k + 1) R(k), where R(k) is 1 when window k took the 60 degree
reference, and D / (N (N + 1) / 2) is the share of 60 degree windows.

The whole-circuit decks (modulator and supply benches) start from the DC operating point with RST held, and their
copy of the control, built with the parameter WAIT_CYCLES = 4, waits four cycles in place of ten.
