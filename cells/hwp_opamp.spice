.subckt hwp_opamp VDD VSS INP INN OUTP OUTN VCM_OUT IBIAS

* bias reference
xmref IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58      $ 5 uA diode at 0.5 uA/sq, low headroom for the mirrors
xmnb nbias IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78       $ 2 uA into the nmos bias diode
xmnd nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ nmos bias diode, same density as the first-stage loads

* tail, fixed and common-mode controlled halves
xmtf tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=53 l=1 ad=15.37 as=15.37 pd=106.58 ps=106.58       $ 12 uA fixed, 60 % of the tail
xmtc tail cmctl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58       $ 8 uA set by the cmfb, seven times the error-amp diode: range for the load spread at ss_cold, slow enough for the CM loop

* input pair
* Bodies tied to the common source: 0.1 V less Vsg for the tail at 1.62 V.
xm1 xp INP tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58     $ 400 um^2 keeps flicker below thermal near 500 kHz; W/L 400 for gm/Id about 18
xm2 xn INN tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58     $ matched to xm1

* first-stage loads
xm3 xp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ 10 uA, long and strongly inverted for low gm and noise
xm4 xn nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ matched to xm3

* push-pull output, positive side
xm5 OUTP xp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58      $ 8 uA near weak inversion, Vdsat under 0.15 V for the 0.25 V swing
xm6 OUTP gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58        $ 8 uA from the reference at DC, signal through xccp above a few tens of kHz
xccp gp xp sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                               $ 2 pF coupling, about 6 times the pmos gate load
xrgp1 gp VSS gp1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ triode pmos, several megohm, sets the pmos gate DC
xrgp2 gp1 VSS IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ second half of the gate resistor
xczp zp OUTP sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85                                         $ Cc 1.8 pF: GBW 15 MHz in the loaded loop at tt
xrzp zp xp sky130_fd_pr__res_generic_po w=1 l=290                                              $ Rz about 14 kOhm puts the zero near the output pole

* push-pull output, negative side
xm7 OUTN xn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58      $ matched to xm5
xm8 OUTN gn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58        $ matched to xm6
xccn gn xn sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                               $ matched to xccp
xrgn1 gn VSS gn1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ matched to xrgp1
xrgn2 gn1 VSS IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ matched to xrgp2
xczn zn OUTN sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85                                         $ matched to xczp
xrzn zn xn sky130_fd_pr__res_generic_po w=1 l=290                                              $ matched to xrzp

* common-mode sense
xrsp1 OUTP sp1 sky130_fd_pr__res_generic_po w=0.35 l=364                                       $ 50 kOhm segment; 200 kOhm a side keeps the load light
xrsp2 sp1 sp2 sky130_fd_pr__res_generic_po w=0.35 l=364                                        $ sense segment
xrsp3 sp2 sp3 sky130_fd_pr__res_generic_po w=0.35 l=364                                        $ sense segment
xrsp4 sp3 cms sky130_fd_pr__res_generic_po w=0.35 l=364                                        $ sense segment
xrsn1 OUTN sn1 sky130_fd_pr__res_generic_po w=0.35 l=364                                       $ matched to the positive side
xrsn2 sn1 sn2 sky130_fd_pr__res_generic_po w=0.35 l=364                                        $ sense segment
xrsn3 sn2 sn3 sky130_fd_pr__res_generic_po w=0.35 l=364                                        $ sense segment
xrsn4 sn3 cms sky130_fd_pr__res_generic_po w=0.35 l=364                                        $ sense segment
xcsp cms OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                               $ 100 fF bypass, moves the sense pole above the CM crossover
xcsn cms OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                               $ matched to xcsp

* common-mode error amplifier
xma cmctl cms eat VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ 1 uA in weak inversion, low Vgs leaves room for the tail
xmb cmref VCM_OUT eat VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ matched to xma
xmd cmctl cmctl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18         $ diode mirrored seven times into xmtc
xmd2 cmref cmref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18    $ dummy diode: equal drain voltages give the two inputs equal gain
xmet eat nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ 2 uA tail

* estimated wire loads
cw_tail tail VSS 20f
cw_xp xp VSS 10f
cw_xn xn VSS 10f
cw_gp gp VSS 5f
cw_gn gn VSS 5f
cw_zp zp VSS 5f
cw_zn zn VSS 5f
cw_outp OUTP VSS 15f
cw_outn OUTN VSS 15f
cw_cms cms VSS 5f
cw_cmctl cmctl VSS 10f
cw_cmref cmref VSS 3f
cw_eat eat VSS 3f
cw_nbias nbias VSS 10f
cw_ibias IBIAS VSS 10f
* MIM bottom plates on met3, about 0.04 fF/um^2
cw_bccp xp VSS 20f
cw_bccn xn VSS 20f
cw_bczp OUTP VSS 60f
cw_bczn OUTN VSS 60f
* poly sense resistors over field, about 0.1 fF/um^2
cw_sp2 sp2 VSS 25f
cw_sn2 sn2 VSS 25f
cw_cms2 cms VSS 13f

.ends hwp_opamp
