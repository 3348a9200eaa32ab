first integrator input impedance at 500 kHz, chopper held
.include ../cells/hwp_bias.spice
.include ../cells/hwp_rail.spice
.include ../cells/hwp_opamp.spice
.include ../cells/hwp_chopper.spice
.include ../cells/hwp_cint.spice

vsupply vdd 0 {vdd}

* rail and bias, with the ota2 mirror on its diode load
xrail vdd 0 vdda rst rsta hwp_rail
xbias vdda 0 iopamp iota2 vcm_in vcm_out hwp_bias
xloadota2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* chopper held with CHOPP low, reset open, both through kit inverters
vlogic_high logic_high 0 {vdd}
xinvchopp logic_high 0 0 vdd vdd chopp sky130_fd_sc_hd__inv_1
xinvchopn 0 0 0 vdd vdd chopn sky130_fd_sc_hd__inv_1
xinvrst logic_high 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1
xinvrstb 0 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_1
xchopper vdda 0 chopp chopn inp inn outp outn c1i c1o c2i c2o hwp_chopper
xcint vdda 0 c1i c1o c2i c2o inp inn outp outn vcm_in rst rstb hwp_cint
xopamp vdda 0 inp inn outp outn vcm_out iopamp rst rsta hwp_opamp

* next stage and routing on the outputs
* During the int1 sample each output carries int2's sampling and feed-forward capacitors (0.2 and 0.5 pF), their
* switches and the wire to int2; 1 pF holds that with a margin. The integrating capacitors' plates are in the cells.
cloadp outp 0 1p
cloadn outn 0 1p

* reset-state DC levels, open at 500 kHz
* The outputs are tied to each other: vcm_out is the CMFB's own reference on a weak divider.
lvgp inp vcm_in 1e9
lvgn inn vcm_in 1e9
lout outp outn 1e9

* differential test current, half into each virtual ground
iinp 0 inp dc 0 ac 0.5
iinn 0 inn dc 0 ac -0.5

* R_WB on the bridge's resistor geometry, eight 8 kOhm segments
vrwb rwb0 0 1
xrwb1 rwb0 rwb1 sky130_fd_pr__res_generic_po w=1 l=156.7
xrwb2 rwb1 rwb2 sky130_fd_pr__res_generic_po w=1 l=156.7
xrwb3 rwb2 rwb3 sky130_fd_pr__res_generic_po w=1 l=156.7
xrwb4 rwb3 rwb4 sky130_fd_pr__res_generic_po w=1 l=156.7
xrwb5 rwb4 rwb5 sky130_fd_pr__res_generic_po w=1 l=156.7
xrwb6 rwb5 rwb6 sky130_fd_pr__res_generic_po w=1 l=156.7
xrwb7 rwb6 rwb7 sky130_fd_pr__res_generic_po w=1 l=156.7
xrwb8 rwb7 0 sky130_fd_pr__res_generic_po w=1 l=156.7

.control
set num_threads=1
save inp inn i(vrwb) i(vsupply)
op
let isupply_ua = -i(vsupply)*1e6
echo "bench_supply_ua = $&isupply_ua"
let rwb = -1/i(vrwb)
let rwb_kohm = rwb/1e3
echo "rwb_kohm = $&rwb_kohm"
ac lin 1 500k 500k
let zin = mag(v(inp)-v(inn))
let zin_ohm = zin
let zin_pct = 100*zin_ohm/op1.rwb
echo "zin_ohm = $&zin_ohm"
echo "zin_pct = $&zin_pct"
rusage time
.endc
.end
