second integrator charge transfer, gain and loss per cycle
.include ../cells/hwp_bias.spice
.include ../cells/hwp_rail.spice
.include ../cells/hwp_ota2.spice
.include ../cells/hwp_int2.spice
.include ../cells/hwp_comparator.spice

.param tstep=166.6667n
.param edge=0.3n
* KLU, as in the modulator harness: the default solver stopped on a too small step at ff_hot
.options klu

vsupply vdd 0 {vdd}
* OTA2 on its own supply branch for its current
vsupply_ota2 vdd vdd_ota2 0

* rail and bias, with the first op-amp's mirror on its diode load
xrail vdd 0 vdda rst rsta hwp_rail
xbias vdda 0 iopamp iota2 vcm_in vcm_out hwp_bias
xloadopamp iopamp iopamp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* control outputs, as the logic drives them on the CLK edges
* A cycle is 12 steps from the rising edge of step 0: PHI2 in step 0, LATCH in steps 1 to 6, PHI1 from step 8 to
* the falling edge in step 11. RST holds cycles 0 to 2 and falls with PHI1 in cycle 2. The first PHI2 is in cycle 1,
* so that the operating point has every phase low and RST high.
vphi1 phi1_logic 0 pulse(0 {vdd} {8*tstep} {edge} {edge} {3.5*tstep-edge} {12*tstep})
vphi2 phi2_logic 0 pulse(0 {vdd} {12*tstep} {edge} {edge} {tstep-edge} {12*tstep})
vlatch latch_logic 0 pulse(0 {vdd} {tstep} {edge} {edge} {6*tstep-edge} {12*tstep})
vrst rst_logic 0 pwl(0 {vdd} {35.5*tstep} {vdd} {35.5*tstep+edge} 0)

* kit buffers and wire loads, as in hwp_top
xbufrst rst_logic 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xinvrst rst 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2
xbufphi1 phi1_logic 0 0 vdd vdd phi1 sky130_fd_sc_hd__buf_2
xinvphi1 phi1 0 0 vdd vdd phi1b sky130_fd_sc_hd__inv_2
xbufphi2 phi2_logic 0 0 vdd vdd phi2 sky130_fd_sc_hd__buf_2
xinvphi2 phi2 0 0 vdd vdd phi2b sky130_fd_sc_hd__inv_2
xbuflatch latch_logic 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2
cwrst rst 0 40f
cwrstb rstb 0 40f
cwphi1 phi1 0 20f
cwphi1b phi1b 0 20f
cwphi2 phi2 0 20f
cwphi2b phi2b 0 20f
cwlatch latch 0 15f

* first integrator output around VCM_OUT through the op-amp's output resistance
* v1 changes in step 4 and is sampled by PHI1 of the same cycle: +100 mV in cycles 3 to 12, 0 in 13 to 20,
* -100 mV in 21 to 40, 0 in 41 to 48, then +400, +400, -400 and -400 mV in 49 to 52 for the slewing transfer.
* The two holds, at about +0.5 V and -0.5 V of v2, separate the loss from a constant step per cycle.
vv1 v1 0 pwl(0 0 {40*tstep} 0 {40*tstep+edge} 0.1 {160*tstep} 0.1 {160*tstep+edge} 0
+ {256*tstep} 0 {256*tstep+edge} -0.1 {496*tstep} -0.1 {496*tstep+edge} 0
+ {592*tstep} 0 {592*tstep+edge} 0.4 {616*tstep} 0.4 {616*tstep+edge} -0.4 {640*tstep} -0.4 {640*tstep+edge} 0)
ev1p v1p_source vcm_out v1 0 0.5
ev1n v1n_source vcm_out v1 0 -0.5
rv1p v1p_source v1p 2k
rv1n v1n_source v1n 2k
cwv1p v1p 0 25f
cwv1n v1n 0 25f

* second integrator, OTA and comparator load
xint2 vdd 0 v1p v1n gp gn op on hp hn vcm_in vcm_out phi1 phi1b phi2 phi2b rst rstb hwp_int2
xota2 vdd_ota2 0 gp gn op on vcm_out phi1 phi1b phi2 phi2b iota2 hwp_ota2
xcomparator vdd 0 latch op on hp hn bs bsb hwp_comparator
xloadbs bs 0 0 vdd vdd bsbuf sky130_fd_sc_hd__buf_1

* operating point in the reset state
* As in benches/ota2_loop.sp, inductors tie BS to VSS, so that the comparator's set-reset latch does not sit at its
* metastable point, and the OTA2 control node to a servo that puts the output common mode at VCM_OUT, which the
* switched common-mode feedback alone does not define at DC. In the transient they carry only their operating-point
* current (latch_tie_na, servo_tie_na), so the latch toggles and the refresh runs freely.
lholdbs bs 0 1e9
eservo servo 0 vol='v(xota2.vbn) + 100*((v(op)+v(on))/2 - v(vcm_out))'
lservo xota2.cmc servo 1e9

.control
set num_threads=1
save op on gp gn i(vsupply) i(vsupply_ota2) i(lholdbs) i(lservo)
tran 1n 108u 0 2n
let latch_tie_na = i(lholdbs)[0]*1e9
let servo_tie_na = i(lservo)[0]*1e9
* supply currents over cycles 45 to 48, v1 at 0
meas tran ibench avg i(vsupply) from=90u to=98u
meas tran iota avg i(vsupply_ota2) from=90u to=98u
let bench_supply_ua = -ibench*1e6
let ota2_supply_ua = iota*1e6
echo "bench_supply_ua = $&bench_supply_ua"
echo "ota2_supply_ua = $&ota2_supply_ua"
echo "latch_tie_na = $&latch_tie_na"
echo "servo_tie_na = $&servo_tie_na"
let vd = v(op) - v(on)
let vg = v(gp) - v(gn)
let ocm = (v(op) + v(on))/2
linearize vd vg ocm
* v2 and the OTA input per cycle c, from the rising edge of step 0: before PHI2 (0.1 step earlier), at the end of
* PHI2 (step 0.9, where benches/modulator.py reads v2) and before PHI1 (step 7.9)
let tstep = 166.6667e-9
let point = 1e-9
let cycles = 54
let v2pre = vector(cycles)
let v2end = vector(cycles)
let v2hold = vector(cycles)
let vgpre = vector(cycles)
let vgend = vector(cycles)
let cmend = vector(cycles)
let c = 1
while c < cycles
  let v2pre[c] = vd[floor((12*c - 0.1)*tstep/point + 0.5)]
  let v2end[c] = vd[floor((12*c + 0.9)*tstep/point + 0.5)]
  let v2hold[c] = vd[floor((12*c + 7.9)*tstep/point + 0.5)]
  let vgpre[c] = vg[floor((12*c - 0.1)*tstep/point + 0.5)]
  let vgend[c] = vg[floor((12*c + 0.9)*tstep/point + 0.5)]
  let cmend[c] = ocm[floor((12*c + 0.9)*tstep/point + 0.5)]
  let c = c + 1
end
* holds: transfers of v1 = 0 in cycles 14 to 21 and 42 to 49, each over the state before PHI1 of the cycle before,
* split into PHI1 to PHI2, PHI2, and the end of PHI2 to PHI1
let step_pos = 0
let step_neg = 0
let state_pos = 0
let state_neg = 0
let sample_pos = 0
let sample_neg = 0
let transfer_pos = 0
let transfer_neg = 0
let hold_pos = 0
let hold_neg = 0
let c = 14
while c < 22
  let step_pos = step_pos + (v2hold[c] - v2hold[c-1])/8
  let state_pos = state_pos + v2hold[c-1]/8
  let sample_pos = sample_pos + (v2pre[c] - v2hold[c-1])/8
  let transfer_pos = transfer_pos + (v2end[c] - v2pre[c])/8
  let hold_pos = hold_pos + (v2hold[c] - v2end[c])/8
  let step_neg = step_neg + (v2hold[c+28] - v2hold[c+27])/8
  let state_neg = state_neg + v2hold[c+27]/8
  let sample_neg = sample_neg + (v2pre[c+28] - v2hold[c+27])/8
  let transfer_neg = transfer_neg + (v2end[c+28] - v2pre[c+28])/8
  let hold_neg = hold_neg + (v2hold[c+28] - v2end[c+28])/8
  let c = c + 1
end
let swing = state_pos - state_neg
let loss = (step_neg - step_pos)/swing
let offset = step_pos + loss*state_pos
* gain over the 20 transfers of -100 mV (cycles 22 to 41) and the four of 400 mV (50 to 53), from the states before
* PHI1, less the loss and the constant step; charge left on the sampling capacitors at the end of PHI2, from the OTA
* input; share of the step that v2 still lacks at the end of PHI2, where LATCH rises
let gain = 0
let untransferred = 0
let unsettled = 0
let output_cm_v = 0
let c = 22
while c < 42
  let gain = gain + (v2hold[c] - v2hold[c-1] + loss*v2hold[c-1] - offset)/(-0.1)/20
  let untransferred = untransferred + (vgend[c] - vgpre[c])/(-0.1)/20
  let unsettled = unsettled + (v2hold[c] - v2end[c])/(v2hold[c] - v2hold[c-1])/20
  let output_cm_v = output_cm_v + cmend[c]/20
  let c = c + 1
end
let gain_large = 0
let untransferred_large = 0
let unsettled_large = 0
let large = vector(4)
let large[0] = 0.4
let large[1] = 0.4
let large[2] = -0.4
let large[3] = -0.4
let k = 0
while k < 4
  let c = 50 + k
  let gain_large = gain_large + (v2hold[c] - v2hold[c-1] + loss*v2hold[c-1] - offset)/large[k]/4
  let untransferred_large = untransferred_large + (vgend[c] - vgpre[c])/large[k]/4
  let unsettled_large = unsettled_large + (v2hold[c] - v2end[c])/(v2hold[c] - v2hold[c-1])/4
  let k = k + 1
end
let int2_loss_pct = 100*loss
let int2_offset_mv = 1000*offset
let int2_loss_transfer_pct = 100*(transfer_neg - transfer_pos)/swing
let int2_loss_hold_pct = 100*(hold_neg - hold_pos)/swing
let int2_loss_sample_pct = 100*(sample_neg - sample_pos)/swing
let int2_untransferred_pct = 100*untransferred
let int2_untransferred_400mv_pct = 100*untransferred_large
let int2_unsettled_pct = 100*unsettled
let int2_unsettled_400mv_pct = 100*unsettled_large
let v2_hold_pos_mv = 1000*state_pos
let v2_hold_neg_mv = 1000*state_neg
echo "int2_gain = $&gain"
echo "int2_gain_400mv = $&gain_large"
echo "int2_loss_pct = $&int2_loss_pct"
echo "int2_offset_mv = $&int2_offset_mv"
echo "int2_loss_transfer_pct = $&int2_loss_transfer_pct"
echo "int2_loss_hold_pct = $&int2_loss_hold_pct"
echo "int2_loss_sample_pct = $&int2_loss_sample_pct"
echo "int2_untransferred_pct = $&int2_untransferred_pct"
echo "int2_untransferred_400mv_pct = $&int2_untransferred_400mv_pct"
echo "int2_unsettled_pct = $&int2_unsettled_pct"
echo "int2_unsettled_400mv_pct = $&int2_unsettled_400mv_pct"
echo "v2_hold_pos_mv = $&v2_hold_pos_mv"
echo "v2_hold_neg_mv = $&v2_hold_neg_mv"
echo "output_cm_v = $&output_cm_v"
rusage time
.endc
.end
