Design review
=============

The plan was reviewed once before design work, by reading and hand calculation. Each finding below is kept with
its fix and the test or run that covers it. Findings from a second reading of the plan follow as S1 and S2.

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
     - psr bench with HWP_PSR_CASES=all (make psr-all): worst of ripple delays 0, 12.5, 25 and 37.5 ns with ground
       ripple in phase and in antiphase, at every corner; it prints the change of the DRV-to-CHOP delay under ripple
       (skew_change_ps). CI runs the first of these cases only, for its processor time, so the psr rows stay pending.
   * - R4
     - 0.02 degrees is 1.9 to 2.8 fC a cycle, below the accuracy of two separate runs at the default reltol.
     - major
     - Each psr deck holds a clean hwp_core and a rippled one, with one CLK and one reference sequence, at
       reltol 1e-4; each ripple case has its deck.
     - psr bench prints null_deg and fails when it exceeds 0.002 degrees. The goal on it in
       signoff/hacwienphase.toml cannot be judged, because goals read only the figures of rows; it stands in
       signoff/pending with that reason.
   * - R5
     - The supply-rejection runs could take 10 to 35 minutes each.
     - major
     - The psr deck holds hwp_core and its kit-cell buffers with a fixed reference sequence; planted circuit faults
       aim at AC rows.
     - CI prints each bench's processor time from the run logs (.ci/cpu_time.py). In the sign-off run of the first
       circuit each psr simulation of a pair of copies took about 6 processor minutes, and the whole run 208
       processor minutes and 51 minutes on 8 cores, so CI runs one ripple case of the eight.
   * - R6
     - The supply budget left out the logic, which reaches 80 uA with about 100 flip-flops at 6 MHz.
     - major
     - The supply bench simulates the synthesised control as kit cells on transistors, and once more with d_cosim.
     - supply bench prints current_ua, current_cosim_ua and their difference (logic_share_ua).
   * - R7
     - The bridge's slow pole leaves 119 mK in the first fast-mode result after a one-cycle reset.
     - major
     - RST lasts three cycles with the drive running; after power-up the control waits ten cycles.
     - The RTL holds this sequence and every whole-circuit run goes through it. The logic bench that checks the RST
       length and the model's parked-against-steady comparison are pending.
   * - R8
     - A reset released at a cycle boundary leaves the first sampling window one step short (0.55 K in fast mode).
     - minor
     - RST falls at the end of step 10, with the int1 sample, so every window is 12 steps.
     - The RTL does so; the model test of one temperature in both modes needs the decimator and is pending.
   * - R9
     - The plan's numbers for d(mu)/dT, the range of mu, the harmonic truncation and the resistor area were off.
     - minor
     - Corrected; the model integrates the bridge's exact periodic current from a transistor run.
     - model tests: demodulated charges of a sine against the closed form, and the closed-form bridge phase.
   * - S1
     - With mismatch, a clean and a rippled copy of hwp_core differ by more than the limit with no ripple at all,
       so subtracting one from the other measures the copies' mismatch.
     - major
     - Each psr deck is simulated clean, rippled and, in a mismatch sample, clean again, with one mismatch draw, and
       the bench reports the change in the copies' difference; the null is the clean pair without mismatch and the
       repeated clean run with it.
     - psr bench (shift and null_deg) at every corner and in the psr_mismatch samples, one ripple case in CI.
   * - S2
     - A 10-cycle supply run from reset covers only the power-up wait, so the drive, comparator and logic are idle.
     - major
     - The supply bench runs through the wait and RST and averages over 10 whole drive cycles of a running
       conversion; it fails when DRV, CHOP or LATCH does not toggle in that window.
     - supply bench.
