Design review
=============

The plan was reviewed before design work, by reading and hand calculation, and again after the first circuit, with
its measured figures. Each finding below is kept with its fix and the test or run that covers it. S1 and S2 come from
a second reading of the first plan, C1 to C7 from the review of the first circuit, R10 to R14 from the review of
the changed plan, C8 to C12 from the review of the drawn core's supply rejection, and R15 to R19 from the review of
the filtered rail.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A chopper between the bridge and the op-amp rectifies the op-amp offset through the bridge's real admittance:
       1 mV of offset shifts mu by 1.65e-3 (2.8 K) and moves with supply.
     - blocker
     - The chopper sits in the feedback path (hwp_chopper exchanges the integrating capacitors); the op-amp inputs
       sit on the bridge, whose series capacitors block DC.
     - The circuit is built so (cells hwp_chopper, hwp_core). No run yet compares mismatch samples at zero ripple
       at 1.62 V and 1.98 V, and the model has no input-path chopper case; both are pending.
   * - R2
     - The virtual grounds have no DC path; a reset that only shorts Cint parks them at the output common mode,
       where the input pair and the chopper have no headroom.
     - blocker
     - hwp_bias gives VCM_IN and VCM_OUT; RST ties the virtual grounds to VCM_IN and the op-amp outputs to VCM_OUT.
       AC benches take their operating point from the reset state.
     - modulator bench prints the virtual-ground common mode one cycle after RST and at cycle 40
       (vg_common_after_reset_v, vg_common_at_end_v) at every corner. The leakage estimate at ff_hot over a
       precise conversion is not run yet.
   * - R3
     - 20 MHz ripple locked to the drive shifts the bridge phase by 0.03 to 0.09 degrees through the drive levels,
       and a supply step moves kit buffer edges by about 140 ps.
     - blocker
     - hwp_drive runs on VDRV, filtered from VDD by a kit resistor and capacitor, and retimes DRV and CHOP with kit
       flip-flops on VDRV.
     - make psr-sweep: ripple delays 0 to 41.67 ns in steps of 8.33 ns, ground in phase and in antiphase, at every
       corner and in the five mismatch samples (Supply-rejection sweep); the psr bench prints the change of the
       DRV-to-CHOP delay under ripple (skew_change_ps). VDRV's corner is now near 0.45 MHz (C9), and the psr rows are
       met (C8).
   * - R4
     - 0.02 degrees is 1.9 to 2.8 fC a cycle, below the accuracy of two separate runs at the default reltol.
     - major
     - The psr bench simulates hwp_core (clean, rippled, and at the corners a third run that takes the rippled run's
       time steps on clean rails) and hwp_drive into the bridge apart, and adds their shifts (reltol 3e-4, trtol 20;
       see the departures).
     - psr bench prints null_deg at the corners and fails when it exceeds 0.002 degrees. The goal on it in
       signoff/hacwienphase.toml cannot be judged, because goals read only the figures of rows; it stands in
       signoff/pending with that reason.
   * - R5
     - The supply-rejection runs could take 10 to 35 minutes each.
     - major
     - The psr deck holds hwp_core and its kit-cell buffers with a fixed reference sequence; planted circuit faults
       aim at AC rows.
     - CI prints each bench's processor time from the run logs (.ci/cpu_time.py) and the run's wall time; see R10.
   * - R6
     - The supply budget left out the logic, which reaches 80 uA with about 100 flip-flops at 6 MHz.
     - major
     - The supply bench simulates the synthesised control as kit cells on transistors, on a supply branch of its
       own.
     - supply bench prints current_ua, the logic's branch (logic_share_ua) and the rest (analog_ua).
   * - R7
     - The bridge's slow pole leaves 119 mK in the first fast-mode result after a one-cycle reset.
     - major
     - RST lasts three cycles with the drive running; after power-up the control waits ten cycles. With three
       cycles the model put the first conversion 4.6 mK off at ss_cold, so six drive cycles now precede a
       conversion that starts from a parked drive: the drive runs in the wait's last three cycles, and RST lasts six
       cycles when EN rises from idle (Design failures, First conversion after a parked drive).
     - logic bench (drive checks: six cycles before a conversion from a parked drive, three between conversions);
       resolution bench prints startup_error_mk, the model's parked start against a steady one in fast mode, and
       fails above 2.5 mK at every corner.
   * - R8
     - A reset released at a cycle boundary leaves the first sampling window one step short (0.55 K in fast mode).
     - minor
     - RST falls at the falling CLK edge in step 11, with the int1 sample, so every window is 12 steps, and the
       decimator weights each window's reference (Design failures, Decimator weighted the decisions).
     - Model test: one temperature in both modes within 2e-5 with the steps of tt, at four balances. Not met by
       the circuit: the resolution bench's modes_difference, with the first window's charge from the integrator's
       block run, reads 6.5e-5 at tt, 3.9e-5 at ff_hot and 3.2e-4 at ss_cold (Design failures, First window after
       RST short).
   * - R9
     - The plan's numbers for d(mu)/dT, the range of mu, the harmonic truncation and the resistor area were off.
     - minor
     - Corrected; the model takes the bridge's periodic current from its admittances at 1000 harmonics of the
       drive's simulated period.
     - model tests: demodulated charges of a sine against the closed form, and the closed-form bridge phase.
   * - S1
     - With mismatch, a clean and a rippled copy of hwp_core differ by more than the limit with no ripple at all,
       so subtracting one from the other measures the copies' mismatch.
     - major
     - The psr bench's decks hold one copy each, which keeps its mismatch draw across its clean and rippled runs,
       and the shift is the change of that copy's mean step between them.
     - psr bench at every corner and in the psr_mismatch samples, at the worst timing of the last sweep.
   * - S2
     - A 10-cycle supply run from reset covers only the power-up wait, so the drive, comparator and logic are idle.
     - major
     - The supply bench runs through the wait and RST and averages over 10 whole drive cycles of a running
       conversion; it fails when DRV, CHOP or LATCH does not toggle in that window.
     - supply bench.
   * - C1
     - Two identical cores left the psr deck's operating point in different states and stayed apart after RST (0.059
       degrees on clean rails at ff_hot); the bridge current through the virtual-ground ties rails the op-amp during
       RST.
     - major
     - RST shorts the first-stage outputs together and holds the output pmos gates at their DC level (xclamp,
       xrestp, xrestn in hwp_opamp).
     - int1_reset row in signoff/hacwienphase_core.toml (int1_transient bench): two extracted cores kicked to
       opposite rails, then reset together, differ by at most 0.2 fC in their mean charge per cycle, at every
       corner.
   * - C2
     - The psr bench's fixed 60/120 alternation did not balance the bridge at ss_cold and ff_hot, so int1 ramped to
       0.8 V, far past the closed loop's range.
     - major
     - The reference sequence is first-order noise shaped at the bridge's balance, from a bridge run in the same
       bench (model.modulator.reference_sequence).
     - psr bench prints mu_bridge and the sequence; the int1_transient bench and the modulator bench use the same.
   * - C3
     - psr was not measured (one ripple case of eight in CI), all eight cases at tt read up to 0.116 degrees, and the
       mismatch null compared a run with its exact repetition.
     - major
     - The bench was rebuilt (see R4, R10 and R13); the op-amp's share was split down to its devices and three
       changes were tried.
     - make psr-sweep (Supply-rejection sweep); CI runs each corner's and sample's worst timing (benches/psr/worst.csv);
       the split and the attempts are in Supply rejection. The three attempts on the op-amp left psr unmet; the
       filtered rail of C8 meets it.
   * - C4
     - int1 had not settled when sampled after a p = 4 edge, and the modulator fit read int1 and int2 leaks of 5 and
       10 % a cycle at ss_cold.
     - major
     - The Miller resistor that left a slow doublet near 6 MHz went from 14 to 11 kOhm; the int2 leak was the
       open-loop run's sequence ramping int2 out of range, and OTA2's tail went from 2 to 4 uA for its settling.
     - int1_settling row in signoff/hacwienphase_core.toml (at most 1 mV at every corner, extracted); the modulator
       bench prints int1_leak and int2_leak; make int2-transfer runs the second integrator's block bench.
   * - C5
     - At ff_hot the ota2_cmloop operating point left the comparator's latch and BS buffer metastable.
     - minor
     - A 1 GH inductor ties BS to VSS at DC in ota2_loop and ota2_cmloop; the op-amp benches have no latch. The
       modulator and supply decks hold the same latch with BS low by an .ic in their operating points.
     - ota2_loop and ota2_cmloop print bench_supply_ua and the latch levels at every corner; the modulator and
       supply decks' logs print the operating point, with bs_raw at 0 V and bs_rawb at VDD.
   * - C6
     - opamp_pm had 3.5 degrees and int1_zin 9 % of margin on the schematic, before the drawn core's loads.
     - major
     - The op-amp was resized with its extraction in the loop (Miller capacitor 1.7 pF, Miller resistor 11 kOhm);
       the benches load each output with int2's capacitors (1 pF) instead of 2.5 pF.
     - opamp_gbw, opamp_pm and int1_zin rows on the extracted leaves (signoff/hacwienphase.toml) and on the
       assembled core's extraction (signoff/hacwienphase_core.toml), at every corner.
   * - C7
     - int1_swing tested OUTP 183 mV from VDD and OUTN 319 mV from VSS at ss_cold, and the output common mode sat
       68 mV high.
     - minor
     - The bench servos each output to its own level; the first-stage loads and the tail are counts of unit devices,
       which removed the narrow-width error behind the 68 mV.
     - int1_swing prints both outputs' levels and the common-mode shift of its reference at every corner.
   * - R10
     - The full psr sweep at three corners and five samples does not fit CI.
     - major
     - CI runs the worst timing of the last sweep at each corner and in each sample; make psr-sweep runs every timing
       and records its results.
     - make psr-sweep (Supply-rejection sweep, benches/psr/worst.csv); .ci/run prints each bench's processor time:
       161 processor minutes in all, psr 62, in its run on a clean clone of ddcc9fd.
   * - R11
     - RST rails the op-amp, so the state after RST depends on what came before.
     - major
     - See C1.
     - int1_reset row; the psr null.
   * - R12
     - Only 167 ns separate the p = 4 reference edge from the int1 sample.
     - major
     - See C4.
     - int1_settling row, every corner, on the assembled core's extraction.
   * - R13
     - Ripple delays of 0, 12.5, 25 and 37.5 ns never put a ripple edge on a reference edge.
     - major
     - The sweep's delays are 0, 8.33, 16.67, 25, 33.33 and 41.67 ns, each with ground in phase and in antiphase.
     - make psr-sweep.
   * - R14
     - No row saw the assembled core's output load and the integrating capacitors' plates over other leaves.
     - major
     - signoff/hacwienphase_core.toml lists the assembled core and runs the op-amp loop and Zin on its extraction;
       the op-amp's inputs are ports of the core, so the loop breaks at its boundary.
     - opamp_gbw, opamp_pm and int1_zin rows in signoff/hacwienphase_core.toml at every corner.
   * - C8
     - The op-amp's VDD path: its output pmos gates are AC-coupled to a stage referenced to VSS and cannot follow VDD
       at 20 MHz, so every current referenced to VDD moves the charge exchanged at the reference edges; the drawn
       core read 0.177 to 0.287 degrees.
     - blocker
     - The op-amp and the bias run from VDDA (hwp_rail: 1 kOhm and 272 pF to VSS), and the chopper's and the
       integrating capacitors' pmos wells sit on VDDA too (Design failures, Switch wells on VDD).
     - psr and psr_mismatch at every corner and sample; make psr-sweep at commit 45a2813 (Supply-rejection sweep);
       the split in Supply rejection, where a 100 times larger rail capacitor leaves 0.0006 of the core's 0.0092
       degrees at ss_cold.
   * - C9
     - The drive alone read 0.0249 degrees at ff_hot (41.67 ns, antiphase), over the limit with a perfect core.
     - major
     - VDRV's filter has 83 pF of gate capacitance under its MIM units, for a corner near 0.45 MHz.
     - psr bench's drive_shift_deg at every corner and sample; make psr-sweep at commit 45a2813: at most 0.0060 at
       ff_hot and 0.0087 at ss_cold (ground in phase), which the split in Supply rejection puts on the ground ripple
       and not on VDRV. The drive's budget of 0.005 is not met at ss_cold; the row is.
   * - C10
     - The psr deck's split pattern put hwp_core's wire loads on the quiet rails in every run, CI's included.
     - major
     - The wire loads sit on the copy's rippled rails whatever the split moves.
     - tests/test_benches.py (test_wire_loads_stay_on_the_rippled_rails); every psr run.
   * - C11
     - hwp_drive's output devices were simulated as one finger of 96 um (and 24 um), though drawn with 16 and 12.
     - minor
     - The netlist gives them nf = 16 and nf = 12.
     - Every deck that holds hwp_drive (modulator, supply, resolution, psr).
   * - C12
     - Split cases that rippled one block's ground against its neighbours' (-4.31 and -1.33 degrees) described a
       circuit that the chip does not have, and were read as a rectification.
     - major
     - The split removes one named path in a scratch copy with every terminal on its chip rail; the core deck's drive
       inverters sit on the copy's VSS and a copy of the drive's filter, with their inputs referenced to the copy's
       VSS. Supply rejection is rewritten.
     - The split in Supply rejection (scratch runs of the core deck at ss_cold, 8.33 ns, antiphase).
   * - R15
     - The rail's drop takes int1_swing's headroom at 1.62 V, and int1_swing held the op-amp and the bias without
       the rail.
     - major
     - About 1 kOhm with 272 pF; int1_swing holds hwp_rail and sets its test points from VDD.
     - int1_swing at ss_cold, where it reads 5.11 dB against 6 (4.20 before the rail) with VDDA 43 mV below VDD;
       make crossed-corners at 43646ff, where ss_hot (6.01 dB) and ff_hot_passives_high (9.34 dB) miss 6 dB, which
       signoff/pending lists. The rows the rail moves show VDDA: opamp_loop and int1_swing print vdda_v, bias_start
       charges the rail with the supply ramp, and the supply bench holds it in hwp_core.
   * - R16
     - The share budget did not add up to the limit with the samples' 8 %.
     - major
     - Shares of 0.006 (op-amp and bias), 0.005 (drive), 0.004 (pmos bodies) and 0.003 (junctions to VSS).
     - psr and psr_mismatch; make psr-sweep at commit 45a2813: worst 0.0054 (tt), 0.0106 (ss_cold) and 0.0059
       (ff_hot) degrees, 0.0045 to 0.0095 in the samples. The drive's share reaches 0.0087 at ss_cold and 0.0057 in
       sample 3, over its 0.005; the core's, with its copy of the drive levels, at most 0.0092.
   * - R17
     - OTA2's sinks shared their gate with the op-amp's, and OTA2's diode on VDD coupled its edges onto that gate;
       the op-amp's reset gates were driven from VDD.
     - major
     - OTA2's sinks have their own gate, filtered from the op-amp's (xrtg, xctg in hwp_bias); an inverter on VDDA in
       hwp_rail drives the op-amp's reset gates (RSTA).
     - Scratch runs of the core deck at ss_cold, 8.33 ns, antiphase (Supply rejection): -0.0092 degrees with both
       fixes, -0.0090 with the sinks back on the shared gate and -0.0070 with the reset gates back on VDD. Neither
       path is large at that timing; both fixes stay, as the plan has them.
   * - R18
     - The split method neither added up nor kept the chip's rails.
     - major
     - See C12; shares only rank paths, and the whole deck with every remedy in, at every timing, decides.
     - The split in Supply rejection, by ripple source (-0.0049 with VDD alone, -0.0018 with ground alone, -0.0092
       together) and by path; make psr-sweep; make psr-whole at 45a2813, where the deck of hwp_drive and hwp_core
       together reads -0.0042, -0.0081 and 0.0021 degrees at the worst timings of tt, ss_cold and ff_hot against the
       split's -0.0054, -0.0106 and 0.0059.
   * - R19
     - A rail under the Cint plates would load the op-amp outputs and couple VDDA's residue onto them.
     - minor
     - hwp_rail is drawn beside the Cint array, right of it; no poly, diffusion or metal of it lies under the plates.
     - opamp_pm on the assembled core at every corner (signoff/hacwienphase_core.toml): 58.32 degrees at ff_hot,
       the worst, against 57.96 before the rail (signoff sim of the core configuration at the three corners on
       43646ff).
