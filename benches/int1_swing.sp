first op-amp open-loop gain against output level
.include ../cells/hwp_bias.spice
.include ../cells/hwp_opamp.spice

vsupply vdd 0 {vdd}

* bias, with the ota2 mirror on its diode load
xbias vdd 0 iopamp iota2 vcm_in vcm_out hwp_bias
xloadota2 iota2 iota2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xopamp vdd 0 inp inn outp outn vcm_out iopamp hwp_opamp

* outputs' next-stage and integrating-capacitor loads
cloadp outp 0 4p
cloadn outn 0 4p

* DC servo of the bench, open above a few hertz
* The inputs stay at vcm_in; their difference is (vtarget - (outp - outn)), so the op-amp settles at outp - outn = vtarget.
eservop servop vcm_in outp outn -0.5
vtargetp servotp servop dc 0
eservon servon vcm_in outp outn 0.5
vtargetn servotn servon dc 0
lservop servotp inp 1e9
lservon servotn inn 1e9

* differential test signal through large capacitors
cinjp inp injp 1
cinjn inn injn 1
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac -0.5

.control
set num_threads=1
save outp outn inp inn vdd
op
let vswing = v(vdd) - 0.5
let vhalf = vswing/2
let vhalfn = -vhalf
set vh = $&vhalf
set vhn = $&vhalfn
* midscale
ac lin 1 10 10
let a_mid = db(mag(v(outp)-v(outn)))
* OUTP 250 mV below VDD, OUTN 250 mV above ground
alter vtargetp dc = $vh
alter vtargetn dc = $vhn
op
let outp_high_v = v(outp)
let outn_low_v = v(outn)
ac lin 1 10 10
let a_high = db(mag(v(outp)-v(outn)))
* mirrored
alter vtargetp dc = $vhn
alter vtargetn dc = $vh
op
let outn_high_v = v(outn)
let outp_low_v = v(outp)
ac lin 1 10 10
let a_low = db(mag(v(outp)-v(outn)))
let gain_mid_db = ac1.a_mid
let drop_high = ac1.a_mid - ac2.a_high
let drop_low = ac1.a_mid - ac3.a_low
let gain_drop_db = drop_high
if drop_low > drop_high
  let gain_drop_db = drop_low
end
let vo_hi = op2.outp_high_v
let vo_lo = op2.outn_low_v
echo "gain_mid_db = $&gain_mid_db"
echo "outp_high_v = $&vo_hi"
echo "outn_low_v = $&vo_lo"
echo "gain_drop_db = $&gain_drop_db"
rusage time
.endc
.end
