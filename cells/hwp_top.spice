.subckt hwp_top VDD VSS CLK DRV CHOP PHI1 PHI2 LATCH RST BS

* control interface
* ngspice folds case, so the buffered nets must not reuse the port names.
xbuffer_rst RST VSS VSS VDD VDD reset sky130_fd_sc_hd__buf_2          $ RST fans out to 14 switch gates
xinvert_rst reset VSS VSS VDD VDD reset_b sky130_fd_sc_hd__inv_2
xbuffer_phi1 PHI1 VSS VSS VDD VDD phase1 sky130_fd_sc_hd__buf_2
xinvert_phi1 phase1 VSS VSS VDD VDD phase1_b sky130_fd_sc_hd__inv_2
xbuffer_phi2 PHI2 VSS VSS VDD VDD phase2 sky130_fd_sc_hd__buf_2
xinvert_phi2 phase2 VSS VSS VDD VDD phase2_b sky130_fd_sc_hd__inv_2
xbuffer_latch LATCH VSS VSS VDD VDD strobe sky130_fd_sc_hd__buf_2

* drive, first integrator, bridge and bias
xdrive VDD VSS CLK DRV CHOP drvp drvn chopp chopn hwp_drive
xcore VDD VSS drvp drvn chopp chopn reset reset_b vgp vgn vgp vgn v1p v1n vcm_in vcm_out iota2 hwp_core

* second integrator and feed-forward
xint2 VDD VSS v1p v1n gp gn op on hp hn vcm_in vcm_out phase1 phase1_b phase2 phase2_b reset reset_b hwp_int2
xota2 VDD VSS gp gn op on vcm_out phase1 phase1_b phase2 phase2_b iota2 hwp_ota2

* quantizer
xcomparator VDD VSS strobe op on hp hn bs_raw bs_rawb hwp_comparator
xbuffer_bs bs_raw VSS VSS VDD VDD BS sky130_fd_sc_hd__buf_1

* estimated wire loads
cwire_reset reset VSS 40f
cwire_reset_b reset_b VSS 40f
cwire_phase1 phase1 VSS 20f
cwire_phase1_b phase1_b VSS 20f
cwire_phase2 phase2 VSS 20f
cwire_phase2_b phase2_b VSS 20f
cwire_strobe strobe VSS 15f
cwire_v1p v1p VSS 25f
cwire_v1n v1n VSS 25f

.ends hwp_top
