# Departures from the plan

The circuit follows the architecture as fixed by its design reviews, with the departures below. The VCM_IN levels are the bias string's ratio times VDDA, with VDDA as the opamp_loop bench prints it on the drawn leaves (signoff sim at the three corners on commit 45a2813); the bias current, 6.96 uA at tt, is from the bias_start bench in the same run.

| Topic | Plan | Built | Reason |
|---|---|---|---|
| Output reset | RST ties the op-amp outputs to VCM_OUT | RST shorts OUTP to OUTN, and the CMFB holds them at VCM_OUT; int2 does the same with OP and ON | VCM_OUT is the CMFB reference and comes from a resistor string, so a switch from the outputs to it closed the common-mode loop on its own reference and pulled the string to a rail |
| Power-up | the control waits ten cycles, then holds RST for three | RST is held through the ten-cycle wait as well, with the switch phases running and the drive parked; the last three cycles of RST run the drive | the first reset must charge both integrating capacitors from VCM_IN, and the second integrator's SC CMFB needs its phases to leave the rail |
| Retiming | DRV and CHOP retimed on CLK | retimed on the falling CLK edge, so the bridge and the chopper run half a step after PHI1, PHI2 and LATCH | BS is registered at the rising edge that starts step 2; a falling-edge retimer lets the 60 degree reference start in that same step |
| First decision | not stated | RST and the first window after it always take the 60 degree reference | the comparator sees empty integrators then; a fixed choice makes the reset state independent of the comparator, so the model starts from the reset state measured in its own block run |
| Comparator sum | a v1 + v2 | a second input pair in the StrongARM on the held v1 (HP, HN), with a = 1 | no charge sharing between the hold and the integrator capacitors |
| VCM_IN | 0.55 V | 11/36 of VDDA from the bias string: 0.532 V at tt, 0.482 V at ss_cold and 0.580 V at ff_hot, where VDDA is 59, 43 and 81 mV below VDD | a level independent of the supply did not fit the bias budget in the first circuit |
| Bias current | 6 uA | about 7 uA of the bias cell's own, 4.5 uA of it in the level string | the string charges 60 pF of integrating capacitance within the first reset |
| Drive retiming | kit flip-flops retime DRV and CHOP | one kit flip-flop with both outputs (dfxbp) for each of DRV and CHOP, in place of one for each output | half the flip-flops on the clock; the drive's flip-flops were two thirds of every whole-circuit deck's processor time |
| psr deck | two copies of hwp_drive and hwp_core in one deck, one on clean rails, simulated clean and rippled; the null is the clean copy across the two runs | the core and the drive are simulated apart and their shifts added: hwp_core, its bridge and chopper driven by kit inverters on the copy's VSS and a copy of the drive's filter, clean and rippled, with a third run at the corners that puts the ripple on a resistor and capacitor beside the core as the null; and hwp_drive into the bridge, clean and rippled, for four windows; reltol 3e-4 with trtol 20 | processor time: the two-copy deck took 35 minutes a corner once the leaves were drawn, and the drive's flip-flops were two thirds of it. At tt and the worst timing the split read 0.1769 degrees against 0.1641 for two full copies, with a slightly different Miller network (doc Supply rejection) |
| Switch wells | the chopper's and the integrating capacitors' pmos bodies stay on VDD, with a share of 0.004 degrees | on VDDA, with the op-amp and the bias | on VDD their body effect carried 0.025 of 0.035 degrees at ss_cold (Design failures, Switch wells on VDD) |
| Op-amp's reset gates | driven from VDDA | by an inverter on VDDA inside hwp_rail (RSTA); the integrating capacitors' reset pmos keep RSTB from hwp_top | the inverter sits with the supply it runs from, and hwp_core's ports stay as they were |
| Op-amp loop load | not stated; the first circuit's benches loaded each output with 2.5 pF | 1 pF a side in opamp_loop, opamp_cmloop and int1_zin | the outputs carry int2's sampling and feed-forward capacitors (0.2 and 0.5 pF) with their switches and wire during the int1 sample; the integrating capacitors' plates are in the drawn cells |
| int1 settling row | v1's error at the sample after a p = 4 exchange | the virtual grounds' error at the sample against their settled value, with the part of v1 that the bridge still owes printed apart | the exchange throws the virtual grounds by about v1 and the bridge returns the charge it took over its slow pole, which is the bridge's transfer and not an integrator error (see the design failures) |
| Modulator model | parameters from an open-loop run with a fixed sequence | parameters from block runs in the same bench: the bridge's admittances with the drive's simulated period, the integrator's input impedance and gain (AC), the edge charges and the first window from a transient of the drive, bridge and integrator with a sequence at the balance, the comparator's offset, and the noise from .noise; b and a are the second integrator's and the comparator's design ratios, and no leak is fitted (doc Behavioural model) | a fixed sequence could not separate a leak from the steps at ss_cold (Design failures, Integrator block run confounded its leak) |
| Logic's share of supply current | a second supply run with the logic in d_cosim | the logic's own supply branch in the same run | one run in place of two |
| Core input impedance | Zin with the chopper held | in the assembled core the bridge stays on the virtual grounds, in parallel with the integrator | the bridge is inside the drawn core; at about 85 kOhm a side at 500 kHz it lowers the figure by about 0.6 % of itself |
| Bridge parasitics | simulated with the bridge's extraction | the res_generic_po model and Magic's extraction give the poly bodies no capacitance to the substrate | a kit limit: 17 fF of area and up to 17 fF of fringe a segment are missing, which a scratch AC run put at about -2 degrees of bridge phase at tt and 2.4 % more phase span over -40 to 125 C; the phase offset is calibrated out with the rest |
| Processor time a run | modulator 3 to 10 minutes, supply 5 to 15, psr under 10 a deck, resolution 1 a run, inaccuracy 20 s a run, logic 10 minutes | modulator about 15 minutes a corner with its block runs, supply 28 minutes, psr 4 to 8.5 minutes a corner or sample for all its decks, resolution about 3 minutes a corner, inaccuracy about 10 s a sample, the OpenROAD flow 5.5 minutes (sign-off run of .ci/run on a clean clone of ee90c18) | the decks carry the drawn leaves' extraction, the supply deck the logic as transistors; the whole run took 147.5 of the 200 processor minutes |
| Decimator | D = sum over k of (N - k + 1) BS(k) | D = sum over k of (N - k + 1) R(k), R(k) the reference that window k used | the second integrator sums the windows' references; the decisions are one window late, an offset of 2 mu / (N + 1) (Design failures, Decimator weighted the decisions) |
| Start-up | RST lasts three cycles with the drive running | six drive cycles precede a conversion that starts from a parked drive: the drive runs in the wait's last three cycles, and RST lasts six when EN rises from idle | three cycles left 4.6 mK at ss_cold in fast mode against review R7's 2.5 (Design failures, First conversion after a parked drive) |
| Whole-circuit decks' power-up | the control's ten-cycle wait | the modulator and supply decks start from the DC operating point with RST held, and their copy of the control (WAIT_CYCLES = 4, in d_cosim and as kit cells) waits four cycles: the drive's three and one before | processor time: the decimator doubled the supply deck's cost per time point, and the wait was half of that deck; the wait lets a real power-up charge the integrating capacitors from VCM_IN, which the operating point already holds |
| Supply bench | mean over whole drive cycles of a running conversion | over two cycles, with ngspice's device bypass | processor time; the mean of each of five cycles varied by 0.1 uA in signoff sim trials at tt of the analog supply run that the resolution bench uses, and bypass moved a logic-only trial's mean current by 0.05 % |
| Temperature map | third-order, fitted over corners | third-order in ln u, the inverse of a sine-driven bridge's balance, with a shared curvature and the corners' mean line; two-point fit at -25 and 110 C | the smallest residual of the three maps tried (doc Behavioural model, Temperature map) |
| Figure of merit | energy of a conversion from a supply simulation | the analog blocks' current from a transient of hwp_top with kit-cell control buffers, at every corner; the logic's 2 uA is left out | a supply run with the logic as transistors costs half an hour |
