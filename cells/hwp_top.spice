.subckt hwp_top VDD VSS CLK DRV CHOP PHI1 PHI2 LATCH RST BS

* control interface
xbuffer_rst RST VSS VSS VDD VDD rst sky130_fd_sc_hd__buf_2          $ RST fans out to 14 switch gates
xinvert_rst rst VSS VSS VDD VDD rstb sky130_fd_sc_hd__inv_2
xbuffer_phi1 PHI1 VSS VSS VDD VDD phi1 sky130_fd_sc_hd__buf_2
xinvert_phi1 phi1 VSS VSS VDD VDD phi1b sky130_fd_sc_hd__inv_2
xbuffer_phi2 PHI2 VSS VSS VDD VDD phi2 sky130_fd_sc_hd__buf_2
xinvert_phi2 phi2 VSS VSS VDD VDD phi2b sky130_fd_sc_hd__inv_2
xbuffer_latch LATCH VSS VSS VDD VDD latch sky130_fd_sc_hd__buf_2

* first integrator, bridge, drive and bias
xcore VDD VSS CLK DRV CHOP rst rstb v1p v1n vcm_in vcm_out iota2 hwp_core

* second integrator and feed-forward
xint2 VDD VSS v1p v1n gp gn op on hp hn vcm_in vcm_out phi1 phi1b phi2 phi2b rst rstb hwp_int2
xota2 VDD VSS gp gn op on vcm_out phi1 phi1b phi2 phi2b iota2 hwp_ota2

* quantizer
xcomparator VDD VSS latch op on hp hn bs_raw bs_rawb hwp_comparator
xbuffer_bs bs_raw VSS VSS VDD VDD BS sky130_fd_sc_hd__buf_1

* estimated wire loads
cwire_rst rst VSS 40f
cwire_rstb rstb VSS 40f
cwire_phi1 phi1 VSS 20f
cwire_phi1b phi1b VSS 20f
cwire_phi2 phi2 VSS 20f
cwire_phi2b phi2b VSS 20f
cwire_latch latch VSS 15f
cwire_v1p v1p VSS 25f
cwire_v1n v1n VSS 25f

.ends hwp_top
