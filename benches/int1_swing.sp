first op-amp open-loop gain against output level
.include ../cells/hwp_bias.spice
.include ../cells/hwp_rail.spice
.include ../cells/hwp_opamp.spice

vsupply vdd 0 {vdd}

* rail and bias, with the ota2 mirror on its diode load
* The op-amp runs from VDDA, the rail's drop below VDD, and the test points stay 250 mV from VDD and VSS.
xrail vdd 0 vdda rst rsta hwp_rail
xbias vdda 0 iopamp iota2 vcm_in vcm_out hwp_bias
xloadota2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reset clamps open
vrst rst 0 0
xopamp vdda 0 inp inn outp outn cmref iopamp rst rsta hwp_opamp

* outputs' next-stage and integrating-capacitor loads
cloadp outp 0 4p
cloadn outn 0 4p

* output levels that the servos hold
vsetp setp 0 dc {vdd/2}
vsetn setn 0 dc {vdd/2}

* difference servo, open above a few hertz
* The inputs stay at vcm_in and differ by 100 times the error of the output difference, so the op-amp settles at
* outp - outn = setp - setn within microvolts.
eservop servop 0 vol='v(vcm_in) + 50*((v(setp) - v(setn)) - (v(outp) - v(outn)))'
eservon servon 0 vol='v(vcm_in) - 50*((v(setp) - v(setn)) - (v(outp) - v(outn)))'
lservop servop inp 1e9
lservon servon inn 1e9

* common-mode servo, open above a few hertz
* The op-amp's own CMFB sets the output common mode; the bench forces no current into the outputs. It moves only
* the CMFB's reference pin, at DC through the inductor, until (outp + outn)/2 = (setp + setn)/2. The tail split and
* the error pair then sit as they do at VCM_OUT, and the outputs are translated by the CMFB's static offset
* (cm_ref_shift_mv). At the test frequency the pin follows vcm_out through the capacitor and the CM loop is closed.
eservocm servocm 0 vol='v(vcm_out) + 1000*(0.5*(v(setp) + v(setn)) - 0.5*(v(outp) + v(outn)))'
lservocm servocm cmref 1e9
ccmref cmref vcm_out 1

* differential test signal through large capacitors
cinjp inp injp 1
cinjn inn injn 1
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac -0.5

.control
set num_threads=1
save outp outn inp inn vdd vdda cmref vcm_out i(vsupply)
* midscale, both outputs at VDD/2
op
let isupply_ua = -i(vsupply)*1e6
let cm_ref_shift_mv = (v(cmref) - v(vcm_out))*1e3
echo "bench_supply_ua = $&isupply_ua"
echo "cm_ref_shift_mv = $&cm_ref_shift_mv"
let vdda_mid_v = v(vdda)
echo "vdda_v = $&vdda_mid_v"
let vhigh = v(vdd) - 0.25
set vh = $&vhigh
ac lin 1 10 10
let a_mid = db(mag(v(outp)-v(outn)))
* OUTP 250 mV below VDD, OUTN 250 mV above VSS
alter vsetp dc = $vh
alter vsetn dc = 0.25
op
let outp_high_v = v(outp)
let outn_low_v = v(outn)
ac lin 1 10 10
let a_high = db(mag(v(outp)-v(outn)))
* mirrored
alter vsetp dc = 0.25
alter vsetn dc = $vh
op
let outn_high_v = v(outn)
let outp_low_v = v(outp)
ac lin 1 10 10
let a_low = db(mag(v(outp)-v(outn)))
* the worse of the two drops
let gain_mid_db = ac1.a_mid
let drop_high = ac1.a_mid - ac2.a_high
let drop_low = ac1.a_mid - ac3.a_low
let gain_drop_db = drop_high
if drop_low > drop_high
  let gain_drop_db = drop_low
end
let vo_p_hi = op2.outp_high_v
let vo_n_lo = op2.outn_low_v
let vo_n_hi = op3.outn_high_v
let vo_p_lo = op3.outp_low_v
echo "gain_mid_db = $&gain_mid_db"
echo "outp_high_v = $&vo_p_hi"
echo "outn_low_v = $&vo_n_lo"
echo "outn_high_v = $&vo_n_hi"
echo "outp_low_v = $&vo_p_lo"
echo "gain_drop_high_db = $&drop_high"
echo "gain_drop_low_db = $&drop_low"
echo "gain_drop_db = $&gain_drop_db"
rusage time
.endc
.end
