# Departures from the plan

The first circuit follows the architecture as fixed by its design review, with the departures below. The VCM_IN levels are the bias string's ratio times VDD, read on the schematic by the bias_start bench in the sign-off run of .ci/run at c39382a (0.550, 0.495 and 0.605 V at tt, ss_cold and ff_hot); the bias current, 6.99 uA at tt, is from the same bench.

| Topic | Plan | Built | Reason |
|---|---|---|---|
| Output reset | RST ties the op-amp outputs to VCM_OUT | RST shorts OUTP to OUTN, and the CMFB holds them at VCM_OUT; int2 does the same with OP and ON | VCM_OUT is the CMFB reference and comes from a resistor string, so a switch from the outputs to it closed the common-mode loop on its own reference and pulled the string to a rail |
| Power-up | the control waits ten cycles, then holds RST for three | RST is held through the ten-cycle wait as well, with the switch phases running and the drive parked; the last three cycles of RST run the drive | the first reset must charge both integrating capacitors from VCM_IN, and the second integrator's SC CMFB needs its phases to leave the rail |
| Retiming | DRV and CHOP retimed on CLK | retimed on the falling CLK edge, so the bridge and the chopper run half a step after PHI1, PHI2 and LATCH | BS is registered at the rising edge that starts step 2; a falling-edge retimer lets the 60 degree reference start in that same step |
| First decision | not stated | RST and the first window after it always take the 60 degree reference | the comparator sees empty integrators then; a fixed choice makes the reset state independent of the comparator, so the model starts from the reset state measured in its own block run |
| Comparator sum | a v1 + v2 | a second input pair in the StrongARM on the held v1 (HP, HN), with a = 1 | no charge sharing between the hold and the integrator capacitors |
| VCM_IN | 0.55 V | 11/36 of VDD from the bias string: 0.495 V at 1.62 V, 0.605 V at 1.98 V | a level independent of VDD did not fit the bias budget in the first circuit |
| Bias current | 6 uA | about 7 uA of the bias cell's own, 4.5 uA of it in the level string | the string charges 60 pF of integrating capacitance within the first reset |
