# Supply rejection

The specification's ripple, 100 mV peak to peak on VDD and 50 mV on ground, square at 20 MHz with 1 ns edges, is the 40th harmonic of the 500 kHz drive. Every switching edge of the drive and the chopper therefore meets the same ripple phase in every cycle, and the shift of the mean first-integrator charge is first order in the ripple: it changes sign with the ripple's delay against the CLK and adds over the VDD and ground ripple. Three things keep it under the limit of 0.02 degrees.

| Path | Design | Where |
|---|---|---|
| op-amp, bias, switch wells | VDDA, filtered from VDD by 1 kOhm of res_generic_po and 272 pF of nfet_01v8 gate capacitance to VSS (corner near 0.6 MHz); it supplies the op-amp and the bias and carries the wells of the chopper's and the integrating capacitors' pmos switches | hwp_rail, hwp_core |
| bridge drive and reference | VDRV, filtered from VDD by 3 kOhm and 117 pF to VSS (34 pF of MIM with 83 pF of gate capacitance under it, corner near 0.45 MHz); the retiming flip-flops and the output stages run from it | hwp_drive |
| bias lines | OTA2 stays on VDD, and its sinks in hwp_bias have a gate of their own, filtered from the op-amp's by a triode nfet and 0.5 pF; the op-amp's reset pmos take their gate from an inverter on VDDA | hwp_bias, hwp_rail |

Each filter's capacitor returns to the common VSS. A filter in VSS as well, with its capacitor between local rails, made the shift worse in a scratch run before VDDA was built (-0.070 against 0.015 degrees at tt), because the core's ground then ripples against the bridge's and the drive's.

## Bench

The psr bench (benches/psr.py) simulates the core and the drive apart and adds their shifts. The core deck holds hwp_core with its reset buffers and int2's load on the copy's rails, and the core's wire loads on the same rails. Its bridge and chopper are driven by kit inverters on the copy's VSS and on a VDRV of their own, made by hwp_drive's filter devices (taken from that cell) from the copy's VDD; their input waveforms are referenced to the copy's VSS. The reference sequence has the density of the bridge's balance at that corner, from a short bridge run in the same bench. The deck is simulated clean and rippled, and the core's shift is the change of its mean first-integrator step per cycle, in degrees of bridge phase. At the corners a third run puts the ripple on a resistor and capacitor beside the core, which sits on clean rails; its difference from the clean run is the null, and the bench fails when it exceeds 0.002 degrees. The drive deck holds hwp_drive on the copy's rails into the bridge, whose virtual grounds are held by ammeters; its shift is the change of the bridge charge demodulated by the drive's own retimed reference, at the sequence's density. The core deck's inverters put the drive levels' ripple into the core's share as well, so the sum counts that part twice.

The ripple starts 2 us into the run, about nine time constants of the slowest filter (VDRV at ss_cold) before RST falls, and each ripple source sits at its square's mean until its first edge (Design failures, Drive share read from the ripple's start). It is delayed by 0, 8.33, 16.67, 25, 33.33 or 41.67 ns against the CLK, with ground in phase or in antiphase. CI runs, at each corner and in each mismatch sample, the timing that the last `make psr-sweep` found worst there (benches/psr/worst.csv); every timing's result is in the Supply-rejection sweep. `make psr-whole` runs, at each corner's worst timing, the same split and one deck of hwp_drive and hwp_core together on the copy's rails, and prints the difference.

## Results

`make psr-sweep` at commit 45a2813, on the drawn leaves, found these worst timings (Supply-rejection sweep):

| Corner or sample | Worst timing | Shift (deg) | Core (deg) | Drive (deg) |
|---|---|---|---|---|
| tt | 16.67 ns, ground in antiphase | -0.00536 | -0.00336 | -0.00201 |
| ss_cold | 8.33 ns, ground in phase | -0.01057 | -0.00185 | -0.00872 |
| ff_hot | 41.67 ns, ground in phase | 0.00585 | 0.00042 | 0.00544 |
| tt, sample 1 | 41.67 ns, ground in antiphase | 0.00586 | 0.00273 | 0.00312 |
| tt, sample 2 | 41.67 ns, ground in antiphase | 0.00487 | 0.00266 | 0.00221 |
| tt, sample 3 | 16.67 ns, ground in antiphase | -0.00947 | -0.00377 | -0.00570 |
| tt, sample 4 | 16.67 ns, ground in antiphase | -0.00445 | -0.00311 | -0.00135 |
| tt, sample 5 | 16.67 ns, ground in antiphase | -0.00620 | -0.00295 | -0.00325 |

Every corner and sample meets the limit at every timing, the largest shift being 0.0106 degrees at ss_cold in this bench, whose CLK buffer runs from a clean supply, so the clock buffer's ripple-dependent delay is left out of the figure. The largest in the samples is 0.0095 degrees. The corners' nulls were 0.00015 (tt), 0.00030 (ss_cold) and 0.00017 (ff_hot) degrees.

`make psr-whole` at commit 45a2813 checked the split at each corner's worst timing against one deck of hwp_drive and hwp_core together on the rippled rails:

| Corner | Timing | Split (deg) | hwp_drive and hwp_core together (deg) |
|---|---|---|---|
| tt | 16.67 ns, ground in antiphase | -0.00537 | -0.00423 |
| ss_cold | 8.33 ns, ground in phase | -0.01057 | -0.00809 |
| ff_hot | 41.67 ns, ground in phase | 0.00585 | 0.00209 |

The split reads the larger shift at every corner, by 0.0011 to 0.0038 degrees, part of which is the drive levels' ripple that it counts in both decks.

## Where the rest comes from

The split below follows the rest at ss_cold, 8.33 ns, ground in antiphase, where the core's share is largest. Each line is a scratch run of the psr bench's core deck, clean and rippled, with one path removed in a copy and every terminal left on its chip rail; the leaves are the drawn ones of commit 45a2813. Shares taken this way do not add, so they only rank the paths.

| Core deck at ss_cold, 8.33 ns, ground in antiphase | Core shift (deg) |
|---|---|
| as built | -0.00918 |
| VDD ripple alone | -0.00493 |
| ground ripple alone | -0.00184 |
| rail capacitance 100 times larger | -0.00060 |
| the deck's inverters on an ideal VDRV on the copy's VSS | -0.00777 |
| op-amp's reset gates from RSTB on VDD, in place of the rail's inverter on VDDA | -0.00698 |
| OTA2's sinks on the op-amp's bias gate, in place of their own filtered gate | -0.00899 |
| junction areas of the chopper's and the integrating capacitors' pmos set to zero | -0.00915 |
| junction areas of their nmos set to zero | -0.00919 |

VDD and ground ripple add to 0.0068 of the 0.0092 together. Through the filter, VDDA still carries nearly all of the core's share: a 100 times larger rail capacitor leaves 0.0006. The core's share, at most 0.0092 degrees over the sweep, stays within the architecture's budget for what now sits on VDDA (op-amp and bias 0.006, switch wells 0.004).

The drive's share is largest at ss_cold with ground in phase (-0.0087 degrees at 8.33 ns) and reaches -0.0057 in sample 3 at tt, over its budget of 0.005. Scratch runs of the drive deck at that timing read -0.0082 with the ground ripple alone and -0.0020 with the VDD ripple alone, and -0.0118 with VDRV replaced by an ideal source on the copy's VSS, so it is not VDRV's residue that carries it. The DRVP-to-CHOPP delay moves by 44 ps with the ripple there (111 ps is 0.02 degrees); with the CLK buffer on the copy's rails in place of a clean bench supply it moved 20 ps and the share read -0.0068. The share was not reduced further: the sum meets the limit at every timing and sample.

## Attempts on the filtered rail

| Attempt | Change | Worst shift (deg) | Where |
|---|---|---|---|
| VDDA | op-amp and bias on hwp_rail, drive filter at 0.45 MHz, OTA2's sinks on their own gate, reset gates on VDDA; bias and rail from their schematics | 0.0330 | ss_cold, 8.33 ns, antiphase |
| 1 | the chopper's and the integrating capacitors' pmos wells on VDDA (Design failures, Switch wells on VDD); bias and rail drawn | 0.0106 | ss_cold, 8.33 ns, in phase |

The first line is a `signoff sim` sweep of every timing at the three corners (HWP_PSR_SWEEP=1) before the wells moved; the second is make psr-sweep at commit 45a2813. Scratch runs of the core deck at ss_cold, 8.33 ns, ground in antiphase, before the wells moved and with the bias and the rail from their schematics, ranked the paths: the core read -0.0349 as built, -0.0100 with the wells on VDDA, -0.0363 with the wells on VDD but the pmos junction areas set to zero, -0.0265 with a 100 times larger rail capacitor, -0.0297 with an ideal VDRV for the deck's inverters, -0.0330 with the reset buffers on VDDA, -0.0348 with the switches' nmos junction areas set to zero, and -0.0349 with OTA2's diode on VDDA. The wells carried it through the switches' body effect.

## Before the filtered rail

The first drawn core had the op-amp and the bias on VDD, a drive filter at 1.6 MHz, and a psr deck whose drive inverters sat on clean rails and whose wire loads sat on the quiet rails. It read 0.177 degrees at tt, 0.287 at ss_cold and 0.134 at ff_hot at the worst timings of make psr-sweep at b42bd7a, and 0.171 to 0.192 in the five samples. Three attempts changed one path inside the op-amp, measured at tt, 8.33 ns, ground in antiphase, with only the op-amp on the rippled rails:

| Attempt | Change | Shift (deg) |
|---|---|---|
| none | op-amp after the reset clamps | 0.156 |
| 1 | gates of the fixed tail and of the nmos bias fed through 4 MOhm of triode pmos and 1 pF to VDD | 0.164 |
| 2 | tail built from 1 um pmos units at high overdrive | 0.158 |
| 3 | tail, its diode and the cmfb diodes on a local supply filtered by an ideal 2 kOhm and 40 pF | 0.152 |

The split of that time moved single blocks, or groups of the op-amp's devices, onto clean rails. The cases that left a device's gate and source on different rails read -4.31 degrees (the tail alone) and -1.33 (the bias reference alone); they describe a circuit that the chip does not have, in which one device's ground ripples against its neighbours', and the reading of the shift as a rectification of the tail's ripple current drawn from them was wrong. The sweep of that core changed sign with the ripple's delay (ss_cold: +0.289 at 0 ns, -0.207 at 25 ns, ground in antiphase), which a rectification would not do. Scratch runs of the psr bench then gave the op-amp's and the bias's VDD an ideal filter: 0.015 degrees at tt with 1 kOhm and 100 pF, and 0.042 at ss_cold with 1.5 kOhm and 180 pF, which led to hwp_rail.
