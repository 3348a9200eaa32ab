first op-amp common-mode feedback loop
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
xbridge 0 drvp drvn inp inn hwp_bridge

* chopper held with CHOPP low, reset open, both through kit inverters
vlogic_high logic_high 0 {vdd}
xinvchopp logic_high 0 0 vdd vdd chopp sky130_fd_sc_hd__inv_1
xinvchopn 0 0 0 vdd vdd chopn sky130_fd_sc_hd__inv_1
xinvrst logic_high 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1
xinvrstb 0 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_1
xchopper vdda 0 chopp chopn inp inn outp outn c1i c1o c2i c2o hwp_chopper
xcint vdda 0 c1i c1o c2i c2o inp inn outp outn vcm_in rst rstb hwp_cint

* next stage and routing on the outputs
* During the int1 sample each output carries int2's sampling and feed-forward capacitors (0.2 and 0.5 pF), their
* switches and the wire to int2; 1 pF holds that with a margin. The integrating capacitors' plates are in the cells.
cloadp outp 0 1p
cloadn outn 0 1p

* reset-state DC levels, open at the measured frequencies
lvgp inp vcm_in 1e9
lvgn inn vcm_in 1e9
lout outp outn 1e9

* loop opened at the reference input of the CMFB error amplifier
* The error pair sees vcm_ref - cms, so the loop gain is v(cms)/(v(vcm_ref) - v(cms)) with the reference driven.
* A second, weak and positive CM path runs through Cint, the floating virtual grounds and the tail's output
* resistance; it stays closed here, so the figure is wrong in sign below about 100 kHz but exact near crossover.
vref vcm_out vcm_ref dc 0 ac 1
xopamp vdda 0 inp inn outp outn vcm_ref iopamp rst rsta hwp_opamp

.control
set num_threads=1
save vcm_ref xopamp.cms outp outn i(vsupply)
op
let isupply_ua = -i(vsupply)*1e6
echo "bench_supply_ua = $&isupply_ua"
ac dec 50 10k 1g
let t = v(xopamp.cms)/(v(vcm_ref)-v(xopamp.cms))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
if fu > 0
  let gbw_mhz = fu/1e6
  let pm_deg = 180 + phu
  echo "cm_gbw_mhz = $&gbw_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "cm loop gain measure failed"
end
rusage time
.endc
.end
