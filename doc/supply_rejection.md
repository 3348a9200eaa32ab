# Supply rejection

The psr bench (benches/psr.py) simulates the core and the drive apart and adds their shifts. The core deck holds hwp_core with its reset buffers and int2's load on the copy's rails, its bridge and chopper driven by kit inverters on clean rails, and a reference sequence whose density is the bridge's balance at that corner (from a short bridge run in the same bench). It is simulated clean and rippled, and the core's shift is the change of its mean first-integrator step per cycle, in degrees of bridge phase. At the corners a third run puts the ripple on a resistor and capacitor beside the core, which sits on clean rails; its difference from the clean run is the null, and the bench fails when it exceeds 0.002 degrees. The drive deck holds hwp_drive on the copy's rails into the bridge, whose virtual grounds are held by ammeters; the drive's shift is the change of the bridge charge demodulated by the drive's own retimed reference, at the sequence's density. A mismatch sample keeps its draw across its runs. The ripple is 100 mV peak to peak on VDD and 50 mV on ground, square at 20 MHz with 1 ns edges, delayed by 0, 8.33, 16.67, 25, 33.33 or 41.67 ns against the CLK, with ground in phase or in antiphase. CI runs, at each corner and in each mismatch sample, the timing that the last `make psr-sweep` found worst there (benches/psr/worst.csv); the sweep's results are in the Supply-rejection sweep.

The specification's limit is 0.02 degrees, and it is not met: psr and psr_mismatch stay in signoff/pending with the figures below.

## Where the shift comes from

The split below was made with scratch runs of benches/psr.py at tt, delay 8.33 ns, ground in antiphase, in which only the named part of the rippled copy sat on the rippled rails (HWP_PSR_RIPPLED) or, for the op-amp's groups, one group of the rippled op-amp's devices was moved back to the clean rails. They used the schematic leaves of commit 6334481 with the op-amp as it stood after the reset clamps were added (Miller resistor 14 kOhm, tail of one 53 um and one 34 um device). Each null was under 0.001 degrees.

| Rippled in the rippled copy | Shift (deg) |
|---|---|
| everything | 0.148 |
| op-amp alone | 0.156 |
| op-amp, with its output pmos and their gate resistors on clean rails | 0.059 |
| op-amp, with its nmos devices on clean rails | 0.064 |
| op-amp, with its bias reference (xmref, xmnb) and tail (xmtf, xmtc) on clean rails | 0.011 |
| op-amp, with its tail alone on clean rails | -4.31 |
| op-amp, with its bias reference alone on clean rails | -1.33 |
| op-amp, with its common-mode diodes alone on clean rails | -1.37 |

Moving the bias reference and the tail together to quiet rails brings the op-amp's share under the limit, while moving either alone makes it far worse. Every case that leaves one of them with its gate and source on different rails shifts the phase by a degree or more, of one sign whichever way the ripple enters, so the mechanism is a rectification of the tail's ripple current rather than a linear path. The first circuit's review found a 0.135 degree share for the op-amp and -0.022 for the switches, which is the same picture.

## Attempts

Each attempt changed the op-amp only and was measured as the op-amp-alone split above (same corner, timing and scratch set-up).

| Attempt | Change | Shift (deg) |
|---|---|---|
| none | op-amp after the reset clamps | 0.156 |
| 1 | gates of the fixed tail and of the nmos bias feed through 4 MOhm of triode pmos and 1 pF to VDD, so they follow VDD above 40 kHz; with and without 0.45 pF from the cmfb's control node to VDD | 0.164, 0.164 |
| 1b | as 1, with the cmfb's share of the tail halved | 0.178 (null 0.0126, not resolved) |
| 2 | tail built from 1 um pmos units at high overdrive, with its own unit diode, so that its drain junctions couple about a sixth of the ripple charge | 0.158 |
| 3 | tail, its diode and the cmfb diodes on a local supply filtered by an ideal 2 kOhm and 40 pF from VDD (corner 2 MHz) | 0.152 |
| rejected | 200 fF from each first-stage output to VDD, to hold the second stage's gates at half the ripple | 0.227 |

None of the three changes the shift by more than a few percent, although each removes the path it aimed at. The only configuration that met the limit, the bias reference and tail on clean rails together, is not buildable as it stands: the bias reference also sets the output pmos gates' DC, so a filtered supply for it must also carry the output stage and costs either 50 pF of filter capacitance or the output swing that int1_swing holds. The op-amp kept the unit tail of attempt 2 for its exact current ratios, which also cured the first stage's common-mode error.

## The bench's own accuracy

At tt, delay 8.33 ns, ground in antiphase, on the drawn leaves, the shift was measured four ways with `signoff sim` runs (HWP_PSR_CASE set) while the op-amp's Miller network was being retuned: a deck of two full copies (hwp_drive and hwp_core) at reltol 1e-4, 0.1641 degrees with a null of 0.0004, and the same deck at reltol 3e-4 with trtol 20, 0.1640 with 0.00006, both with 9.6 kOhm and 1.8 pF; one full copy in clean and rippled runs, 0.1622 with 0.0012, with 11 kOhm and 1.8 pF; and the split above, 0.1769 (core 0.1747, drive 0.0023) with 0.0001, with the op-amp as built (11 kOhm, 1.7 pF). The looser tolerances cost nothing, and the split reads about 8 % above the full copies, part of which is the Miller network, on the safe side; it costs about a third of their processor time, which is what fits the CI budget (see the departures).

On the drawn core, `make psr-sweep` at commit b42bd7a found the worst timing at 8.33 ns with ground in antiphase at tt (0.177 degrees) and ff_hot (0.134), and at 0 ns in antiphase at ss_cold (0.287); the five samples at tt read 0.171 to 0.192 at 8.33 ns in antiphase. The corners' nulls were 0.00008, 0.00008 and 0.00003 degrees. Every case of that sweep is in the Supply-rejection sweep, and the figures of CI's worst-timing runs in the sign-off run named in the README. After that sweep the core's clean run lost its zero-amplitude ripple sources, which had cost it two thirds of its time points (Design failures, Sign-off over its processor budget). A `signoff sim` run at tt then read 0.17701 degrees at the worst timing against the sweep's 0.17693 (core 0.17475 against 0.17467, drive 0.00226 unchanged), with a null of 0.00019 degrees, which now also bounds the clean and rippled runs' different time steps. The sweep was not rerun for this: at every corner and sample its worst case stands at least 0.023 degrees above the next, against a change of 0.0001. The bench now takes the bridge's balance, which sets the density of its fixed reference sequence, from the bridge's admittances and the drive's simulated period (Behavioural model) in place of a transient of the drive, bridge and bias; at tt that read mu 0.51568 against 0.51546, the same sequence, and 0.177 degrees with a null of 0.000189 (signoff sim of the psr bench at tt, on the code committed as 9cf5151).
