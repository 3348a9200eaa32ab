# Design failures

Each entry records what failed on the way to the first circuit and then to the drawn core, its cause and its fix. Every figure here comes from a simulation of the schematic unless the entry says extracted: the whole-circuit figures from `signoff sim` runs of the modulator and supply benches before the fix, the block figures from scratch decks of the block, or scratch runs of the named bench with the sign-off environment set by hand, at the corner named. None comes from the model.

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

## Core remembered its power-up

Two copies of the core that left the psr deck's operating point in different states stayed apart after RST at ss_cold and ff_hot (the first circuit's review measured 0.059 degrees between identical copies on clean rails at ff_hot). During RST the bridge current flows through the virtual-ground ties, and the few millivolts across them rail the op-amp, whose AC-coupled output pmos gates then take microseconds to recover. A scratch run of the int1_transient bench's reset part on the schematic leaves at ss_cold, with two cores kicked to opposite rails before RST, left them 40 mV apart when RST fell and 11.7 fC apart in their mean charge per cycle. RST now also shorts the first-stage outputs together and holds the output pmos gates at their DC level (xclamp, xrestp, xrestn in hwp_opamp), so the op-amp sits at its quiescent point whatever came before; the same run reads 0.014 fC.

## Slow doublet in the first integrator's settling

After a 120 degree reference edge the virtual grounds took about 27 ns a time constant to settle, twice the loop's own, and v1 was 0.68 mV (tt) and 1.50 mV (ss_cold) from its settled value when int1 was sampled a step later. The Miller resistor of 14 kOhm put its zero near 7 MHz, far below the output pole, which left a pole-zero doublet in the closed loop and also inflated the measured GBW. With 9.6 kOhm the same scratch settling runs read 0.014 and 0.19 mV; the drawn op-amp keeps 11 kOhm, the value that gives GBW margin at ss_cold after extraction with 60 degrees of phase margin at ff_hot.

The tail that the first circuit's review saw after the edge is not the op-amp. The exchange throws the virtual grounds by about v1, the bridge takes charge through R_p meanwhile and returns it over its slow pole (about 1 us), so v1 keeps moving by 2 to 4 mV after the op-amp has settled. With the bridge replaced by its capacitance, a scratch run at tt settled v1 within 1.4 mV at the sample and stayed there. That charge is the bridge's and not an integrator error; the int1_transient bench prints it (settling_bridge_owes_mv) for the model.

## First-stage common mode 68 mV high at ss_cold

int1_swing's servo found the op-amp's output common mode 68 mV above VCM_OUT at ss_cold, with the outputs together or apart. The first-stage loads (w=8) carried 5.06 times their bias diode (w=2) instead of 4, from the narrow-width threshold shift, so the common-mode loop had to take half the tail and its error pair sat at 88/12. Every tail and load current is now a count of one nmos unit (w=2 l=4) or one pmos unit (w=1 l=1), and the servo's shift of the reference reads -14 mV at ss_cold.

## Second integrator read as leaking

The modulator bench's open-loop fit read int2 losing 10.5 % of its charge a cycle at ss_cold and 6.1 % at ff_hot. A block bench of int2 (benches/int2_transfer.sp) found 0.05 to 0.09 % a cycle at every corner, which the OTA's gain explains, and nothing leaking through the low-threshold switches. The open-loop run's fixed 60, 120, 120, 60 pattern did not match the bridge's balance away from tt, so both integrators ramped out of their range and the fit read int2's clipping as loss. The open-loop run now takes a sequence at the bridge's balance, from the bridge run in the same bench. Separately, OTA2's 2 uA tail slewed for 36 ns at ss_cold and left v2 4.3 % short when LATCH rose; a 4 uA tail with 3 uA sinks leaves 0.6 %.

## Latches left metastable in AC operating points

At ff_hot the ota2_cmloop operating point left the comparator's NOR latch and the BS buffer at their metastable point (121.7 uA of bench supply against 25.8 uA). A .nodeset was lost when ngspice fell back to gmin stepping. A 1 GH inductor now ties BS to VSS at DC only; it carries under 1 nA and is open in the AC sweep. The modulator and supply decks' operating points left the same latch at that point too (0.786 V on both sides at tt in the sign-off run at 361bb2f). An .ic now holds it with BS low in their operating points, and the transient releases it before the first decision, which the control waits for; at tt the modulator's ones count, margins and fit did not move.

## Supply-rejection deck too slow once the leaves were drawn

With the leaves extracted the two-copy psr deck took 35 processor minutes a corner at tt, which would have made the psr rows alone larger than the CI budget. The drive's four flip-flops and their clock were two thirds of the cost: a scratch run without hwp_drive took a quarter of the time. hwp_drive now retimes with two flip-flops with both outputs (the two sides of a pair leave one slave latch). The deck runs at reltol 3e-4 with trtol 20, which moved the two-copy shift by 0.0001 degrees against reltol 1e-4, and the core and the drive are simulated apart, the drive for four windows only; at tt and the worst timing that reads 0.1769 degrees against 0.1641 for two full copies with a slightly different Miller network.

## Synthesised control stopped on a coarser time step

To cut processor time, the modulator and supply decks were tried with a 4 ns step ceiling in place of 2 ns (signoff sim at tt, commit 90e4e32). The modulator read the same ones count, margins and fitted parameters in 23 % fewer time points and took the 4 ns ceiling (8 ns since, see Sign-off over its processor budget). In the supply deck, where the control runs as Yosys-synthesised kit cells on transistors, LATCH rose five times and then stopped at 8.7 us, and RST never fell; the same deck ran with 2 ns and with no ceiling at all (75.2 uA). The deck ran with trtol 20, which loosens ngspice's truncation-error control twentyfold. At 4d6f5fb the same deck on a 4 ns ceiling stopped again in the same way with trtol 20 (LATCH rose five times, the last at 8.7 us) and ran with the default trtol (21 LATCH pulses, RST released at 24.4 us, 75.05 uA), both in `signoff sim` runs at tt. The stop therefore followed the loosened step control, not the logic; which flip-flop it upset was not traced. The supply deck now runs on a 4 ns ceiling with the default trtol. The logic's own timing, whose CLK and 500 kHz clock nets have no clock tree, is not checked yet (the OpenROAD flow rows are pending).

## Sign-off over its processor budget

A second sign-off run of .ci/run on a clean clone of 361bb2f took 212 processor minutes against the plan's 200 (psr 86, modulator 75, supply 34), where the same benches had taken 172 at 85b4763. This machine's processor time for the same decks varies by about a fifth between runs, so the benches needed a margin. The time points of that run's raw files showed where it went; the trials below are `signoff sim` runs at tt on 4d6f5fb with the change named.

- The psr bench's clean core run kept the ripple sources at zero amplitude, and ngspice still set a breakpoint at each of their edges, every 25 ns: 26.0k time points at tt where 11.2k do. The clean run now has no ripple sources. At tt and the worst timing the core's shift moved from 0.17467 to 0.17475 degrees and the null, which now also bounds the rippled run's different time steps, reads 0.00019 (signoff sim). The drive's clean run keeps its zero-amplitude sources: without them the drive's share moved by 0.0014 degrees, and the drive has no null run.
- The modulator deck spends about 33 time points at each CLK edge, where the clock buffer and hwp_drive's flip-flops switch; neither trtol 7 in place of 20 nor itl4 40 changed the count, a CLK made smooth by a tanh source moved the fitted steps by 28 % and was dropped, and with a 1 ns delay in the logic's input bridge the run had not ended after 20 minutes, where it had taken about 16 without, and was stopped. A 6 ns step ceiling in place of 4 ns took 74.6k time points against 82.6k, and 8 ns took 70.9k and 7 % less processor time than 4 ns in runs made side by side, with the same ones count at tt, margins within 0.3 mV, fitted steps within 0.02 mV and leaks within 0.0001 a cycle. The deck now runs on 8 ns, and it ends at 105.5 us, 0.4 us after the last instant that the bench reads, in place of 108 us. With one window fewer the fit's int1 leak at tt reads 0.0058 a cycle against 0.0064, and the int1 margin 480.5 mV against 476.5, as the last 2.5 us no longer count.
- The supply deck was held to a 2 ns step ceiling by the stop in Synthesised control stopped on a coarser time step; with the default trtol it runs on 4 ns in 21.8k time points against 28.3k, and reads 75.05 uA against 75.14.

The sign-off run on a clean clone of 615df72 (psr and supply cut, modulator on 6 ns) took 166 processor minutes: psr 60, modulator 61, supply 29, the core configuration 12. The run on a clean clone of ddcc9fd (modulator on 8 ns, ending at 105.5 us) took 161: psr 62, modulator 56, supply 28, the core configuration 11.5. At tt that run's modulator deck took 1131 processor seconds, against 874 to 977 s for the 8 ns deck over 108 us in the trials around noon: the margin of about 40 minutes is for that spread. At ss_cold the model now counts 13 ones against the circuit's 12, an error of 1 of the 2 allowed, where the fit of the 4 ns, 108 us run at 85b4763 gave 12.

## Decimator weighted the decisions

The first decimator summed the comparator's decisions BS(1) to BS(N) with the sinc2 weights, as the plan wrote D. The second integrator sums the references that the windows used, and window k's reference is BS(k - 1), the first being forced to 60 degrees, so that sum is one window late. It left an offset of 2 mu / (N + 1) in D / (N (N + 1) / 2): the model's conversions of one temperature differed by 1.9e-3 between the modes (3 K), against 2e-5. The decimator now sums the reference of each window, R(k), and the modes differ by 4e-6 in the model's test with the steps of tt.

## Integrator block run confounded its leak

The first integrator's block run took a fixed reference sequence (two 60, two 120 degree windows and so on). At ss_cold, where the bridge balances at 77 % of 120 degree windows, that sequence left int1 between -0.1 and -0.5 V in every window, so the fit could not tell a leak from the steps: it gave a leak of 0.11 a window and an edge charge of 746 fC, and the model counted 8 ones over 40 cycles where the circuit counted 12 (signoff sim of the modulator bench at the three corners; tt and ff_hot were within 1). The run now takes a sequence at the bridge's balance, which keeps int1 near zero as a conversion does, fits only the two steps from the second window on, and keeps the first window's difference as its own parameter. No leak is fitted, because with int1 near zero it cannot be told from the steps.

## First conversion after a parked drive

With the drive running only in the three RST cycles before the first window, the bridge's slow pole put a conversion that starts from a parked drive 3.5 to 4.6 mK off a steady one in fast mode at ss_cold, against 2.5 mK (resolution bench, signoff sim). The control now runs the drive in the last three cycles of the power-up wait and holds RST for six cycles when EN rises from idle, so six drive cycles precede every such first window; between conversions RST still lasts three. The same bench then read 1.77 mK at ss_cold.

## First window after RST short

The first integrator's block run shows that the window after RST's release integrates less than the later windows with the same reference: 7.4 mV at tt, 26.6 mV at ss_cold and 5.8 mV at ff_hot, against steps of about 210 to 330 mV. The release falls 0.5 step before the drive's edge, while the op-amp is still leaving its reset clamps, and the missing charge acts as an initial condition of both integrators, a 1/N term in the result. The model carries it, and a temperature converted in both modes then differs by 6.5e-5 at tt, 3.9e-5 at ff_hot and 3.2e-4 at ss_cold, against the 2e-5 of design review R8 (resolution bench, signoff sim). It is not fixed: the circuit would need a release that leaves the op-amp settled before the drive's edge. Until then each mode needs its own two-point fit.

## Supply bench doubled by the decimator

With the decimator the synthesised control grew from 137 kit cells and 34 flip-flops to 401 cells and 99 flip-flops, and the supply deck took 60.4 processor minutes at tt against 28 before, in the same 21.6k time points (signoff sim): each time point cost 2.2 times as much. A deck of the logic alone spent 114 ms a time point. Three changes brought it back: the whole-circuit decks' copy of the control waits four cycles after power-up in place of ten, because the decks start from the DC operating point with RST held, where the wait's purpose (charging the integrating capacitors from VCM_IN) is already met; the bench averages two cycles in place of six; and ngspice's device bypass skips the idle registers, which took a fifth off a logic-only trial and moved its mean current by 0.05 %. The deck then ran in 27.3 processor minutes and read 75.48 uA (logic 2.09 uA), against 75.65 uA (logic 2.19) for the ten-cycle wait and six cycles (signoff sim at tt). The modulator deck, whose wait is shorter too, took 936 to 948 processor seconds a corner with its block runs, against 968 to 1001 with the ten-cycle wait, with the same ones counts at tt and ff_hot, one more at ss_cold (13 against 12) and margins within 3 mV (signoff sim at the three corners, with other runs beside them).

## Supply rejection carried by the op-amp's supply

The drawn core missed supply rejection by up to 14 times: the worst ripple timings read 0.177 degrees at tt, 0.287 at ss_cold and 0.134 at ff_hot (make psr-sweep at b42bd7a), against 0.02. Three changes inside the op-amp each removed the path they aimed at and moved the shift by a few percent (Supply rejection, Before the filtered rail). The op-amp's output pmos gates are AC-coupled to the first stage, which is referenced to VSS, so they cannot follow VDD at 20 MHz, and every current in the op-amp that is referenced to VDD moves the charge exchanged at the reference edges. The ripple is the 40th harmonic of the drive, so each edge meets a fixed ripple phase and the shift is first order: it changed sign with the ripple's delay (ss_cold: +0.289 at 0 ns, -0.207 at 25 ns, ground in antiphase). The op-amp and the bias now run from VDDA, filtered from VDD by hwp_rail (1 kOhm and 272 pF of gate capacitance to VSS). With it the core's share at ss_cold's worst timing fell from 0.289 to 0.035 degrees (scratch run of the psr bench's core deck at 8.33 ns, ground in antiphase, with the bias and the rail from their schematics and the other leaves extracted).

## Switch wells on VDD

With VDDA in place, a sweep of every ripple timing (`signoff sim` of the psr bench with HWP_PSR_SWEEP=1, the three corners, the bias and the rail from their schematics) read 0.0047 degrees at tt and 0.0077 at ff_hot but 0.0330 at ss_cold (8.33 ns, ground in antiphase, core -0.0349). Scratch runs of the core deck at that timing removed one path each: the chopper's and the integrating capacitors' pmos wells moved from VDD to VDDA read -0.0100, their junction areas set to zero with the wells on VDD -0.0363, and the rail's capacitance made 100 times larger -0.0265. The wells carried the shift through the switches' body effect, not through their junctions: at ss_cold the output-side transmission gates have about 0.15 V of overdrive at mid-supply, so the ripple on their bodies moved their resistance, and with it the charge that the virtual grounds pass through the bridge while the op-amp follows each exchange of the integrating capacitors. The wells of both cells now sit on VDDA, and the sweep on the drawn rail and bias read 0.0054, 0.0106 and 0.0059 degrees at tt, ss_cold and ff_hot (the same kind of `signoff sim` sweep, before the commit that holds the change).

## Drive share read from the ripple's start

With the drive's filter slowed to 0.45 MHz, the psr bench's drive deck read 0.0105 degrees at tt (8.33 ns, ground in antiphase) where it had read 0.0023 with the 1.6 MHz filter, and nearly all of it fell in the first of its four windows (4.5 fC against under 0.2 fC in each later one). A pulse source sits at its low level until it starts, so each rippled run had VDD 50 mV low and ground 25 mV off until the ripple began at 5 us, a step of the supplies' mean that the filter, with a time constant of 0.35 to 0.45 us, was still settling when the windows began at 6.08 us. The old filter had settled within that time. Each ripple source now sits at its square's mean until its first edge, and the ripple starts at 2 us; the same scratch drive run read -0.0030 degrees, and starting at 0.2 or 1 us moved it by under 0.0004.
