.subckt hwp_core VDD VSS CLK DRV CHOP RST RSTB OUTP OUTN VCM_IN VCM_OUT IOTA2

xbias VDD VSS iopamp IOTA2 VCM_IN VCM_OUT hwp_bias
xdrive VDD VSS CLK DRV CHOP drvp drvn chopp chopn hwp_drive
xbridge VSS drvp drvn inp inn hwp_bridge
xopamp VDD VSS inp inn OUTP OUTN VCM_OUT iopamp hwp_opamp
xchopper VDD VSS chopp chopn inp inn OUTP OUTN c1i c1o c2i c2o hwp_chopper
xcint VDD VSS c1i c1o c2i c2o inp inn OUTP OUTN VCM_IN RST RSTB hwp_cint

.ends hwp_core
