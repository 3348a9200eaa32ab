* one hwp_core with its kit-cell interface and the load of the second integrator
.subckt psr_copy VDD VSS CLK DRV CHOP RST V1P V1N
xbuffer_rst RST VSS VSS VDD VDD reset sky130_fd_sc_hd__buf_2
xinvert_rst reset VSS VSS VDD VDD reset_b sky130_fd_sc_hd__inv_2
xcore VDD VSS CLK DRV CHOP reset reset_b V1P V1N vcm_in vcm_out iota2 hwp_core
* OTA2's mirror input and int2's sampling and feed-forward capacitors
xload_ota2 iota2 iota2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cload_p V1P VSS 1.5p
cload_n V1N VSS 1.5p
.ends psr_copy
