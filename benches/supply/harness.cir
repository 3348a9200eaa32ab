.param tstep=166.6667n
* The default truncation-error control: with trtol 20 the control as transistors stopped on a 4 ns step ceiling.
* bypass skips devices whose terminals have not moved: the logic's idle registers, a fifth of the run's time in a
* logic-only trial, with its mean current 0.05 % apart.
.options klu bypass=1

* supply of the IP, measured
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vground vss 0 0

* the bench's own drivers sit on a separate supply
vbench vdd_bench 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5*tstep-0.2n} {tstep})
xclock clock_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4
cclock clk 0 30f
