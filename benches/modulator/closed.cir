* whole circuit, loop closed through the logic
xtop vdd vss clk drv chop phi1 phi2 latch rst bs hwp_top
rloop bs bs_logic 1

* comparator's set-reset latch held with BS low in the operating point
* LATCH is low there, so the latch only holds, and the operating point otherwise leaves it at its metastable
* point; the control ignores BS until the first window's decision.
.ic v(xtop.bs_raw)=0 v(xtop.bs_rawb)={vdd}

.save v(xtop.v1p) v(xtop.v1n) v(xtop.op) v(xtop.on) v(xtop.vgp) v(xtop.vgn) v(rst) v(bsr) v(drv) v(vdd)
* Over 108 us at tt an 8 ns step ceiling took 70.9k time points and the least processor time, against 74.6k at 6 ns,
* 82.6k at 4 ns, 108k at 2 ns and 159k with none. RST falls at 14.4 us, and the bench reads the run to 95.1 us.
.control
set num_threads=1
tran 1n 95.5u 0 8n
write closed.raw
.endc
