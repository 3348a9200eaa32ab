second integrator common-mode feedback loop gain, integrating phase
.include ../cells/hwp_bias.spice
.include ../cells/hwp_rail.spice
.include ../cells/hwp_ota2.spice
.include ../cells/hwp_int2.spice
.include ../cells/hwp_comparator.spice

vsupply vdd 0 {vdd}

* rail and bias, with the first op-amp's mirror on its diode load
xrail vdd 0 vdda rst rsta hwp_rail
xbias vdda 0 iopamp iota2 vcm_in vcm_out hwp_bias
xloadopamp iopamp iopamp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switches held in PHI2, reset open, latch low, through kit inverters
* With PHI1 low the refresh capacitors sit on VCM_OUT and VBN and only the sensing capacitors close the loop.
vlogic_high logic_high 0 {vdd}
xinvphi1 logic_high 0 0 vdd vdd phi1 sky130_fd_sc_hd__inv_2
xinvphi1b 0 0 0 vdd vdd phi1b sky130_fd_sc_hd__inv_2
xinvphi2 0 0 0 vdd vdd phi2 sky130_fd_sc_hd__inv_2
xinvphi2b logic_high 0 0 vdd vdd phi2b sky130_fd_sc_hd__inv_2
xinvrst logic_high 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
xinvrstb 0 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2
xinvlatch logic_high 0 0 vdd vdd latch sky130_fd_sc_hd__inv_2

* first integrator output, at its common mode through the op-amp's output resistance
rv1p vcm_out v1p 2k
rv1n vcm_out v1n 2k

* second integrator, OTA and comparator load
xint2 vdd 0 v1p v1n gp gn op on hp hn vcm_in vcm_out phi1 phi1b phi2 phi2b rst rstb hwp_int2
xota2 vdd 0 gp gn op on vcm_out phi1 phi1b phi2 phi2b iota2 hwp_ota2
xcomparator vdd 0 latch op on hp hn bs bsb hwp_comparator
xloadbs bs 0 0 vdd vdd bsbuf sky130_fd_sc_hd__buf_1

* comparator's set-reset latch held with BS low in the operating point
* With LATCH low the StrongARM nodes are reset to VDD and the NOR latch only holds, so the operating point can leave
* it and the buffer after it at their metastable point, which draws crowbar current. A .nodeset does not hold: where
* Newton fails, gmin stepping starts from the symmetric solution. The inductor ties BS to VSS at DC, carries only
* leakage once the latch holds that state (latch_tie_na), and is open at the measured frequencies.
lholdbs bs 0 1e9

* reset-state DC levels, open at the measured frequencies
lgp gp vcm_in 1e9
lgn gn vcm_in 1e9
lout op on 1e9
eservo servo 0 vol='v(xota2.vbn) + 100*((v(op)+v(on))/2 - v(vcm_out))'
lservo xota2.cmc servo 1e9

* control node forcing and common-mode injection
* The loop closes inside the cell at CMC, so it is measured by two-port extraction: run 1 drives CMC (gate side and
* sensing capacitors together), run 2 holds CMC at AC ground and injects common-mode current at the outputs. The
* sensing admittance, the sinks' transconductance, the output and CMC loads follow, and the loop is rebuilt broken
* between the sensing capacitors and the sink gates, with the gate load on the sensing side.
vforce force 0 dc 0 ac 0
cforce force xota2.cmc 1
iinjp 0 op dc 0 ac 0
iinjn 0 on dc 0 ac 0

.control
set num_threads=1
save op on i(vforce) i(vsupply) bs bsb i(lholdbs)
op
let isupply_ua = -i(vsupply)*1e6
let ocm = (v(op)+v(on))/2
echo "bench_supply_ua = $&isupply_ua"
let latch_bs_v = v(bs)
let latch_bsb_v = v(bsb)
let latch_tie_na = i(lholdbs)*1e9
echo "latch_bs_v = $&latch_bs_v"
echo "latch_bsb_v = $&latch_bsb_v"
echo "latch_tie_na = $&latch_tie_na"
echo "output_cm_v = $&ocm"
* run 1: control node driven
alter vforce ac = 1
ac dec 50 1k 1g
let vo1 = (v(op)+v(on))/2
let i1 = -i(vforce)
* run 2: common-mode current into the outputs
alter vforce ac = 0
alter iinjp ac = 0.5
alter iinjn ac = 0.5
ac dec 50 1k 1g
let vo2 = (v(op)+v(on))/2
let i2 = -i(vforce)
setplot ac1
let vo2 = ac2.vo2
let i2 = ac2.i2
* sensing admittance, transconductance, output and control node loads
let ycc = -i2/vo2
let gm = ycc - vo1/vo2
let yo = 1/vo2 - ycc
let yg = i1 - ycc*(1-vo1)
* loop broken at the sink gates
let yser = ycc*yg/(ycc+yg)
let t = gm*ycc/((yo+yser)*(ycc+yg))
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = 0
let phu = 0
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf
meas ac a1k find tdb at=1k
if ugf > 0
  let ugf_mhz = ugf/1e6
  let pm_deg = 180 + phu
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
  echo "loop_gain_1k_db = $&a1k"
else
  echo "loop gain measure failed"
end
rusage time
.endc
.end
