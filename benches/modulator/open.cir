* whole circuit with a fixed reference sequence 60, 120, 120, 60, 60, 120, 120, ..., so both integrators stay near zero
* RST falls half a step after CLK edge 146; the decision for window k is registered at edge 149 + 12 (k - 1).
xtop vdd vss clk drv chop phi1 phi2 latch rst bs hwp_top
vpattern bs_logic 0 pulse(0 {vdd} {179*tstep} 1n 1n {24*tstep-1n} {48*tstep})

.save v(xtop.v1p) v(xtop.v1n) v(xtop.op) v(xtop.on) v(rst) v(bsr) v(drv)
.control
set num_threads=1
tran 1n 50u 0 2n
write open.raw
.endc
