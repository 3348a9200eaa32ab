* control logic as kit cells on the IP's supply
vreset reset_source 0 pwl(0 0 200n 0 201n {vdd})
xreset reset_source 0 0 vdd_bench vdd_bench reset_n sky130_fd_sc_hd__buf_1
venable enable_source 0 {vdd}
xenable enable_source 0 0 vdd_bench vdd_bench enable sky130_fd_sc_hd__buf_1
vmode mode_source 0 {vdd}
xmode mode_source 0 0 vdd_bench vdd_bench mode sky130_fd_sc_hd__buf_1
* the logic's supply branch, measured apart
vlogic vdd vdd_logic 0
* DATA and DONE end on open nodes
xlogic clk reset_n enable mode bs drv chop phi1 phi2 latch rst bsr
+ data23 data22 data21 data20 data19 data18 data17 data16 data15 data14 data13 data12
+ data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done vdd_logic vss hwp_control_cells
xtop vdd vss clk drv chop phi1 phi2 latch rst bs hwp_top

* comparator's set-reset latch held with BS low in the operating point
* LATCH is low there, so the latch only holds, and the operating point otherwise leaves it at its metastable
* point; the control ignores BS until the first window's decision.
.ic v(xtop.bs_raw)=0 v(xtop.bs_rawb)={vdd}

.save v(rst) v(drv) v(xtop.chopp) v(latch) v(vdd) v(xtop.xcore.vdda) i(vsupply) i(vlogic)
* A 4 ns step ceiling took 21.8k time points at tt over 41 us, against 28.3k at 2 ns with trtol 20; see the design
* failures. RST falls at 14.4 us, and the bench averages from 16.4 to 20.4 us.
.control
set num_threads=1
tran 1n 21u 0 4n
write cells.raw
.endc
