.subckt hwp_core VDD VSS DRVP DRVN CHOPP CHOPN RST RSTB VGP VGN INP INN OUTP OUTN VCM_IN VCM_OUT IOTA2

* The op-amp inputs (INP, INN) are ports of their own, joined to the virtual grounds (VGP, VGN) at the level above,
* so that a bench can break the loop at the core's boundary.
xbias VDD VSS iopamp IOTA2 VCM_IN VCM_OUT hwp_bias
xbridge VSS DRVP DRVN VGP VGN hwp_bridge
xopamp VDD VSS INP INN OUTP OUTN VCM_OUT iopamp RST RSTB hwp_opamp
xchopper VDD VSS CHOPP CHOPN VGP VGN OUTP OUTN c1i c1o c2i c2o hwp_chopper
xcint VDD VSS c1i c1o c2i c2o VGP VGN OUTP OUTN VCM_IN RST RSTB hwp_cint

* wire loads between the leaves, from the assembled core's extraction (wiring alone, leaves taken out)
* The core's own configuration checks the drawn core against this netlist without these lines.
cw_vgp VGP VSS 21.8f
cw_vgn VGN VSS 23.2f
cw_outp OUTP VSS 17.7f
cw_outn OUTN VSS 17.6f
cw_c1i c1i VSS 3.6f
cw_c2i c2i VSS 3.5f
cw_c1o c1o VSS 3.3f
cw_c2o c2o VSS 2.7f
cw_iopamp iopamp VSS 18.7f
cw_vcm_in VCM_IN VSS 19.8f
cw_vcm_out VCM_OUT VSS 13.9f
cw_vcm_out_vdd VCM_OUT VDD 9.2f

.ends hwp_core
