second integrator differential loop gain, integrating phase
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

* second integrator and its comparator load
xint2 vdd 0 v1p v1n vgp vgn op on hp hn vcm_in vcm_out phi1 phi1b phi2 phi2b rst rstb hwp_int2
xcomparator vdd 0 latch op on hp hn bs bsb hwp_comparator
xloadbs bs 0 0 vdd vdd bsbuf sky130_fd_sc_hd__buf_1

* comparator's set-reset latch held with BS low in the operating point
* With LATCH low the StrongARM nodes are reset to VDD and the NOR latch only holds, so the operating point can leave
* it and the buffer after it at their metastable point, which draws crowbar current. A .nodeset does not hold: where
* Newton fails, gmin stepping starts from the symmetric solution. The inductor ties BS to VSS at DC, carries only
* leakage once the latch holds that state (latch_tie_na), and is open at the measured frequencies.
lholdbs bs 0 1e9

* reset-state DC levels, open at the measured frequencies
* The switched common-mode feedback has no DC path, so a servo through an inductor sets its control node to the
* value that puts the output common mode at VCM_OUT, as the refresh does in operation.
lvgp vgp vcm_in 1e9
lvgn vgn vcm_in 1e9
lout op on 1e9
eservo servo 0 vol='v(xota2.vbn) + 100*((v(op)+v(on))/2 - v(vcm_out))'
lservo xota2.cmc servo 1e9

* loop break at the OTA inputs, Middlebrook double injection
* Node y is the virtual-ground side, node x the OTA gate side; vinj and iinj are antisymmetric.
vmyp vgp myp 0
vinjp myp mxp dc 0 ac 0
vmxp mxp inp 0
iinjp 0 myp dc 0 ac 0
vmyn vgn myn 0
vinjn myn mxn dc 0 ac 0
vmxn mxn inn 0
iinjn 0 myn dc 0 ac 0

xota2 vdd 0 inp inn op on vcm_out phi1 phi1b phi2 phi2b iota2 hwp_ota2

.control
set num_threads=1
save vgp vgn inp inn op on i(vmyp) i(vmyn) i(vmxp) i(vmxn) i(vsupply) bs bsb i(lholdbs)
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
* voltage injection
alter vinjp ac = 0.5
alter vinjn ac = -0.5
ac dec 50 1k 1g
let tv = -(v(vgp)-v(vgn))/(v(inp)-v(inn))
* current injection
alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 0.5
alter iinjn ac = -0.5
ac dec 50 1k 1g
let ti = -(ac2.i(vmyp)-ac2.i(vmyn))/(ac2.i(vmxp)-ac2.i(vmxn))
setplot ac1
let ti = ac2.ti
let t = (tv*ti-1)/(tv+ti+2)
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
