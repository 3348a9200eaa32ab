.subckt hwp_opamp VDD VSS INP INN OUTP OUTN VCM_OUT IBIAS RST RSTB

* bias reference
* Every tail and load current is a count of one nmos unit (w=2 l=4) or one pmos unit (w=1 l=1), so the ratios hold
* across corners; wider devices of the same length differ in threshold.
xmref IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9        $ 5 uA diode, sets the output pmos gates' DC
xmnb nbias IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74        $ 2.5 uA into the nmos unit diode
xmnd nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ nmos unit diode
xmtn tbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ one unit into the pmos unit diode
xmtd tbias tbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ pmos unit diode

* tail, fixed and common-mode controlled parts
* Small devices: their drain junctions couple supply ripple into the tail, which set the first circuit's supply
* rejection, so the tail runs at a high overdrive from units of 1 um.
xmtf1 tail tbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 2.5 uA unit; six give 15 uA fixed
xmtf2 tail tbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ unit
xmtf3 tail tbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ unit
xmtf4 tail tbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ unit
xmtf5 tail tbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ unit
xmtf6 tail tbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ unit
xmtc1 tail cmctl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ four units of the cmfb diode: 5 uA at balance, 0 to 10 uA of range
xmtc2 tail cmctl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ unit
xmtc3 tail cmctl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ unit
xmtc4 tail cmctl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ unit
xdummyp1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ dummy at the left end of the pmos row
xdummyp2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ dummy at the right end of the pmos row

* input pair, each device in two halves for a common-centroid quad
* Bodies tied to the common source: 0.1 V less Vsg for the tail at 1.62 V.
xm1a xp INP tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38        $ 400 um^2 a side keeps flicker below thermal near 500 kHz; gm/Id about 18
xm1b xp INP tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38        $ second half of xm1
xm2a xn INN tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38        $ matched to xm1a
xm2b xn INN tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38        $ matched to xm1b

* first-stage loads, four units a side
xm3a xp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ 10 uA in four units, long and strongly inverted for low gm and noise
xm3b xp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ unit
xm3c xp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ unit
xm3d xp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ unit
xm4a xn nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ matched to xm3a
xm4b xn nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ unit
xm4c xn nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ unit
xm4d xn nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ unit
xdummyn1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ dummy at the left end of the nmos row
xdummyn2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ dummy at the right end of the nmos row

* push-pull output, positive side
xm5 OUTP xp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32         $ 8 uA near weak inversion, Vdsat under 0.15 V for the 0.25 V swing
xm6 OUTP gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35 l=1 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32             $ 8 uA from the reference at DC, signal through xccp above a few tens of kHz
xccp1 gp xp sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3                                                      $ 1 pF coupling unit; two are about 6 times the pmos gate load
xccp2 gp xp sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3                                                      $ coupling unit 2
xrgp1 gp VSS gp1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42             $ triode pmos, several megohm, sets the pmos gate DC
xrgp2 gp1 VSS IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ second half of the gate resistor
xczp zp OUTP sky130_fd_pr__cap_mim_m3_1 w=29 l=29                                                   $ Miller capacitor, 1.7 pF: GBW about 15 MHz in the loaded loop at tt, drawn, and 58 degrees at ff_hot
xrzp zp xp sky130_fd_pr__res_generic_po w=1 l=230                                                         $ Rz 11 kOhm, zero near the output pole; 14 kOhm left a slow doublet near 6 MHz that held int1 settling

* push-pull output, negative side
xm7 OUTN xn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32         $ matched to xm5
xm8 OUTN gn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35 l=1 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32             $ matched to xm6
xccn1 gn xn sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3                                                      $ matched to xccp1
xccn2 gn xn sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3                                                      $ matched to xccp2
xrgn1 gn VSS gn1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42             $ matched to xrgp1
xrgn2 gn1 VSS IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ matched to xrgp2
xczn zn OUTN sky130_fd_pr__cap_mim_m3_1 w=29 l=29                                                   $ matched to xczp
xrzn zn xn sky130_fd_pr__res_generic_po w=1 l=230                                                         $ matched to xrzp

* reset clamps
* During RST the bridge current through the virtual-ground ties puts millivolts across the inputs, which would rail
* the first stage. The first-stage outputs are shorted and the AC-coupled gates are held at their DC level, so every
* conversion starts from the same quiescent state whatever came before.
xclamp xp RST xn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ a few kOhm against the first stage's megohms
xrestp gp RSTB IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ minimum, charges the coupling capacitor within a cycle
xrestn gn RSTB IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ matched to xrestp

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
xma cmctl cms eat VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16        $ 1.25 uA in weak inversion, low Vgs leaves room for the tail
xmb cmref VCM_OUT eat VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16    $ matched to xma
xmd cmctl cmctl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ pmos unit diode, mirrored four times into the tail
xmd2 cmref cmref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ dummy diode: equal drain voltages give the two inputs equal gain
xmet eat nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ one unit, 2.5 uA tail

.ends hwp_opamp
