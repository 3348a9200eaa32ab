.subckt hwp_core VDD VSS DRVP DRVN CHOPP CHOPN RST RSTB VGP VGN INP INN OUTP OUTN VCM_IN VCM_OUT IOTA2

* The op-amp inputs (INP, INN) are ports of their own, joined to the virtual grounds (VGP, VGN) at the level above,
* so that a bench can break the loop at the core's boundary.
xbias VDD VSS iopamp IOTA2 VCM_IN VCM_OUT hwp_bias
xbridge VSS DRVP DRVN VGP VGN hwp_bridge
xopamp VDD VSS INP INN OUTP OUTN VCM_OUT iopamp RST RSTB hwp_opamp
xchopper VDD VSS CHOPP CHOPN VGP VGN OUTP OUTN c1i c1o c2i c2o hwp_chopper
xcint VDD VSS c1i c1o c2i c2o VGP VGN OUTP OUTN VCM_IN RST RSTB hwp_cint

.ends hwp_core
