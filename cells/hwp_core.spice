.subckt hwp_core VDD VSS DRVP DRVN CHOPP CHOPN RST RSTB VGP VGN INP INN OUTP OUTN VCM_IN VCM_OUT IOTA2

* The op-amp inputs (INP, INN) are ports of their own, joined to the virtual grounds (VGP, VGN) at the level above,
* so that a bench can break the loop at the core's boundary.
* The op-amp and the bias run from VDDA, filtered from VDD with its capacitor to the common VSS. The chopper's and
* the integrating capacitors' pmos switches have their wells on VDDA too: on VDD their body effect moved the
* switches' resistance with the ripple at each reference edge.
xrail VDD VSS vdda RST rsta hwp_rail
xbias vdda VSS iopamp IOTA2 VCM_IN VCM_OUT hwp_bias
xbridge VSS DRVP DRVN VGP VGN hwp_bridge
xopamp vdda VSS INP INN OUTP OUTN VCM_OUT iopamp RST rsta hwp_opamp
xchopper vdda VSS CHOPP CHOPN VGP VGN OUTP OUTN c1i c1o c2i c2o hwp_chopper
xcint vdda VSS c1i c1o c2i c2o VGP VGN OUTP OUTN VCM_IN RST RSTB hwp_cint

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
cw_vcm_in VCM_IN VSS 23.9f
cw_vcm_out VCM_OUT VSS 13.9f
cw_vcm_out_vdda VCM_OUT vdda 9.1f
cw_vdda vdda VSS 24.2f
cw_rsta rsta VSS 0.8f

.ends hwp_core
