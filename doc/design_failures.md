# Design failures

Each entry records what failed on the way to the first circuit, its cause and its fix. Every figure here comes from a simulation of the schematic: the whole-circuit figures from `signoff sim` runs of the modulator and supply benches before the fix, the block figures from scratch decks of the block at the corner named. None comes from the model or an extracted layout.

## Integrator outputs reset onto VCM_OUT

The first-integrator op-amp latched at a rail in the reset state and pulled VCM_OUT to about 1.8 V and VCM_IN to about 1.1 V; the second integrator's reset pulled the same divider to 1.48 V. VCM_OUT is both the CMFB reference and the reset level, and it comes from a resistor string. Tying the outputs to it closed each common-mode loop on its own reference. The reset switches now short each amplifier's outputs to each other, and the CMFB holds the shorted outputs at VCM_OUT.

## Virtual grounds far below VCM_IN after the first reset

The first whole-circuit run at tt read the virtual-ground common mode at 0.17 V one cycle after RST instead of 0.55 V, drifting to 0.38 V by cycle 40. At power-up the virtual grounds sit near VSS, and the first reset must charge both 30 pF integrating capacitors from VCM_IN. A string of 1.2 MOhm (about 250 kOhm at VCM_IN) could not do so within three cycles and was pulled to 0.1 V, and the second integrator's SC CMFB, idle during the power-up wait, held the OTA2 outputs at VDD. The control now holds RST and runs the switch phases through the ten-cycle wait, and the string runs at 4.5 uA (about 85 kOhm at VCM_IN).

## Op-amp CMFB saturated

The first-stage loads carried 15 to 19 uA instead of 10 uA because the mirrors used minimum-width diodes, whose narrow-width and drain-voltage effects spread the copies. Wider unit devices, sized by simulation, fixed it.

## Op-amp phase margin

With Cc of 2 pF and a nulling resistor of 7 kOhm the loaded loop had only 56 to 61 degrees. The resistor sat well below (1/gm2)(1 + CL/Cc), about 13 kOhm. Rz of 14 kOhm and Cc of 1.8 pF give 58 to 70 degrees.

## Op-amp common-mode margin at ff_hot

The common-mode loop had 38 degrees at ff_hot because a pole near 5 MHz at the error amplifier's diode sat near its crossover. Giving the CMFB a smaller share of the tail raised the margin but ran the error amplifier out of range at ss_cold. A 60/40 split of fixed and controlled tail current, a seven-times mirror and 100 fF across the sense resistors meet both.

## Comparator wrong at 1 mV

The first SR latch was two NAND gates on the StrongARM outputs. Their input capacitance depends on the latch state, which unbalanced the regeneration nodes. Kit inverters between the StrongARM and a NOR latch fixed it.

## OTA2 output stuck at VDD after start-up

The CMFB control node and the refresh capacitors floated in the operating point, and the refresh charge drove the NMOS bias below ground. The refresh capacitors are now charged whenever PHI1 is low, are five times the sense capacitors, and the control node is clamped to the NMOS bias by back-to-back diodes with 0.45 pF on that bias.

## OTA2 folding node too low

With nfet_01v8 cascodes the folding node sat at 0.10 V and left the current sinks in triode. nfet_01v8_lvt cascodes put it at 0.18 to 0.23 V.

## Bridge drive edges skewed

DRVP and DRVN edges differed by 211 ps at tt and 413 ps at ss_cold, because the kit inverters' PMOS makes rising edges slow and an inv_4 predriver added 182 ps between the paths. inv_2 and inv_12 predrivers and a 24 um output NMOS bring the skew to 49 ps at tt and 83 ps at ss_cold.

## int1 sampled before it settled at ss_cold

The first whole-circuit run at ss_cold counted 13 ones against the model's 6. The 120 degree reference falls half a step before PHI1 on the retimed drive, and at ss_cold the op-amp took about 125 ns to follow the exchange of the integrating capacitors, so int2 and the model's fit both saw v1 mid-step, which the fit read as a 25 % leak. PHI1 and RST now fall at the falling CLK edge in step 11, a whole step after the reference edge, and PHI2 starts half a step later.

## Supply bench too slow for CI

The supply bench with the synthesised control as kit cells did not finish within 40 minutes. The 137 kit cells put about 1400 transistors in the deck, ten times the analog part's cost for each Newton iteration. KLU in place of the default sparse solver halved the cost of an iteration, and the run now ends one cycle after its averaging window.

## Control buffers shorted by case folding

The first supply run with the control as kit cells never released RST: the net read 1.28 V, and LATCH never rose. In hwp_top the buffered copies of the control inputs were named rst, phi1, phi2 and latch, and ngspice folds case, so each kit buffer had its input tied to its output. d_cosim's ideal bridges had overpowered the buffers in every earlier run. The buffered nets are now named reset, phase1, phase2 and strobe, and the same fault was removed from the psr bench's copy of hwp_core.
