bias start-up on a slow supply ramp
.include ../cells/hwp_bias.spice
.include ../cells/hwp_rail.spice

* supply ramp through the source resistance
vramp vsource 0 pwl(0 0 100u {vdd})
rsource vsource vdd 3

* the bias and the op-amp's mirror on VDDA, which charges through the rail's filter with the supply
xrail vdd 0 vdda 0 rsta hwp_rail
xbias vdda 0 iopamp iota2 vcm_in vcm_out hwp_bias

* consumers' diode loads, with ammeters in their supplies
vmopamp vdda vdd_opamp 0
vmota2 vdd vdd_ota2 0
xloadopamp iopamp iopamp vdd_opamp vdd_opamp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloadota2 iota2 iota2 vdd_ota2 vdd_ota2 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* integrators' loads on the levels
* In reset the two 30 pF integrating capacitors sit between vcm_in and vcm_out; op-amp inputs, gates and switches add to ground.
cloadint vcm_in vcm_out 60p
cloadin vcm_in 0 2p
cloadout vcm_out 0 1p

.control
set num_threads=1
save vdd vdda i(vmopamp) i(vmota2) vcm_in vcm_out i(vramp)
tran 0.1u 200u
let vfinal = vdd[length(vdd)-1]
* reference moment: VDD crossing 1.62 V, or the end of the ramp where 1.62 V is the final value
let tref = 100e-6*(1.62/vfinal)
if tref > 100e-6
  let tref = 100e-6
end
meas tran iopamp_final avg i(vmopamp) from=180u to=200u
meas tran iota2_final avg i(vmota2) from=180u to=200u
meas tran vcm_in_final avg v(vcm_in) from=180u to=200u
meas tran vcm_out_final avg v(vcm_out) from=180u to=200u
meas tran vdda_final avg v(vdda) from=180u to=200u
meas tran isupply_final avg i(vramp) from=180u to=200u
let ierr = abs(i(vmopamp)/iopamp_final - 1)
let tout = time*(ierr gt 0.05)
let tlast = vecmax(tout)
let settle = (tlast - tref)*1e6
if settle < 0
  let settle = 0
end
echo "settle_us = $&settle"
let iopamp_ua = iopamp_final*1e6
let iota2_ua = iota2_final*1e6
let isupply_ua = -isupply_final*1e6
let bias_own_ua = isupply_ua - iopamp_ua - iota2_ua
echo "iopamp_ua = $&iopamp_ua"
echo "iota2_ua = $&iota2_ua"
echo "bias_supply_ua = $&bias_own_ua"
echo "vcm_in_v = $&vcm_in_final"
echo "vcm_out_v = $&vcm_out_final"
echo "vdda_v = $&vdda_final"
rusage time
.endc
.end
