first integrator differential loop gain, integrating phase
.include ../cells/hwp_bias.spice
.include ../cells/hwp_rail.spice
.include ../cells/hwp_bridge.spice
.include ../cells/hwp_opamp.spice
.include ../cells/hwp_chopper.spice
.include ../cells/hwp_cint.spice

vsupply vdd 0 {vdd}

* rail and bias, with the ota2 mirror on its diode load
xrail vdd 0 vdda rst rsta hwp_rail
xbias vdda 0 iopamp iota2 vcm_in vcm_out hwp_bias
xloadota2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bridge, drive held at DC through the drive's output resistance
vdrvp drvp_source 0 {vdd}
vdrvn drvn_source 0 0
rdrvp drvp_source drvp 64
rdrvn drvn_source drvn 64
xbridge 0 drvp drvn vgp vgn hwp_bridge

* chopper held with CHOPP low, reset open, both through kit inverters
vlogic_high logic_high 0 {vdd}
xinvchopp logic_high 0 0 vdd vdd chopp sky130_fd_sc_hd__inv_1
xinvchopn 0 0 0 vdd vdd chopn sky130_fd_sc_hd__inv_1
xinvrst logic_high 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1
xinvrstb 0 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_1
xchopper vdda 0 chopp chopn vgp vgn outp outn c1i c1o c2i c2o hwp_chopper
xcint vdda 0 c1i c1o c2i c2o vgp vgn outp outn vcm_in rst rstb hwp_cint

* next stage and routing on the outputs
* During the int1 sample each output carries int2's sampling and feed-forward capacitors (0.2 and 0.5 pF), their
* switches and the wire to int2; 1 pF holds that with a margin. The integrating capacitors' plates are in the cells.
cloadp outp 0 1p
cloadn outn 0 1p

* reset-state DC levels, open at the measured frequencies
* The outputs are tied to each other, not to vcm_out: vcm_out is the CMFB's own reference on a weak divider,
* and a DC short from the outputs to it leaves the output common mode undefined.
lvgp vgp vcm_in 1e9
lvgn vgn vcm_in 1e9
lout outp outn 1e9

* loop break at the op-amp inputs, Middlebrook double injection
* Node y is the virtual-ground side, node x the op-amp gate side; vinj and iinj are antisymmetric.
vmyp vgp myp 0
vinjp myp mxp dc 0 ac 0
vmxp mxp inp 0
iinjp 0 myp dc 0 ac 0
vmyn vgn myn 0
vinjn myn mxn dc 0 ac 0
vmxn mxn inn 0
iinjn 0 myn dc 0 ac 0

xopamp vdda 0 inp inn outp outn vcm_out iopamp rst rsta hwp_opamp

.control
set num_threads=1
save vgp vgn inp inn i(vmyp) i(vmyn) i(vmxp) i(vmxn) i(vsupply) outp outn vdda
op
let isupply_ua = -i(vsupply)*1e6
echo "bench_supply_ua = $&isupply_ua"
let vdda_v = v(vdda)
echo "vdda_v = $&vdda_v"
* voltage injection
alter vinjp ac = 0.5
alter vinjn ac = -0.5
ac dec 50 10k 1g
let tv = -(v(vgp)-v(vgn))/(v(inp)-v(inn))
* current injection
alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 0.5
alter iinjn ac = -0.5
ac dec 50 10k 1g
let ti = -(ac2.i(vmyp)-ac2.i(vmyn))/(ac2.i(vmxp)-ac2.i(vmxn))
setplot ac1
let ti = ac2.ti
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
meas ac a500k find tdb at=500k
if fu > 0
  let gbw_mhz = fu/1e6
  let pm_deg = 180 + phu
  echo "gbw_mhz = $&gbw_mhz"
  echo "pm_deg = $&pm_deg"
  echo "loop_gain_500k_db = $&a500k"
else
  echo "loop gain measure failed"
end
rusage time
.endc
.end
