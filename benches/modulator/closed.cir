* whole circuit, loop closed through the logic
xtop vdd vss clk drv chop phi1 phi2 latch rst bs hwp_top
rloop bs bs_logic 1

.save v(xtop.v1p) v(xtop.v1n) v(xtop.op) v(xtop.on) v(xtop.vgp) v(xtop.vgn) v(rst) v(bsr) v(drv) v(vdd)
* A 4 ns step ceiling took 83k time points at tt, against 108k at 2 ns and 159k with none.
.control
set num_threads=1
tran 1n 108u 0 4n
write closed.raw
.endc
