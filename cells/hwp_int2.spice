.subckt hwp_int2 VDD VSS V1P V1N GP GN OP ON HP HN VCM_IN VCM_OUT PHI1 PHI1B PHI2 PHI2B RST RSTB

* integrator weight b = C_S/C_I = 2*cs_l/(2*2*10*10), set by the sampling capacitor length alone
.param cs_l=10

* sampling capacitors
* 0.2 pF: kT/C noise of int2 is shaped by int1 and small loads keep the OTA fast; top plate on the virtual-ground side
XCSP SRP SLP sky130_fd_pr__cap_mim_m3_1 w=10 l={cs_l}
XCSN SRN SLN sky130_fd_pr__cap_mim_m3_1 w=10 l={cs_l}

* integrating capacitors
* two 0.2 pF units per side, ratioed to the sampling capacitor; GN to OP and GP to ON
XCIP1 GN OP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP2 GN OP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN1 GP ON sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN2 GP ON sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* feed-forward hold capacitors
* 0.5 pF each: the comparator's kickback (a few fC) moves them by a few mV, common to both
XCHP HP VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCHN HN VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* PHI1 track v1 on sampling plates
* transmission gates, since v1 sits at mid-supply where either device alone is weak at 1.62 V
XS1NP V1P PHI1 SLP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1PP V1P PHI1B SLP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1NN V1N PHI1 SLN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1PN V1N PHI1B SLN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHI1 virtual-ground plates to VCM_IN
* n-type alone at 0.55 V, small for little charge injection
XS2P VCM_IN PHI1 SRP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2N VCM_IN PHI1 SRN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PHI1 track v1 on hold capacitors
XH1NP V1P PHI1 HP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XH1PP V1P PHI1B HP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH1NN V1N PHI1 HN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XH1PN V1N PHI1B HN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHI2 short the sampling plates
* the plates settle at the common mode of v1, so only the difference is transferred
XS3N SLP PHI2 SLN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3P SLP PHI2B SLN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHI2 crossed transfer into the virtual grounds
* C_SP onto GN makes OP rise for positive v1
XS4P SRP PHI2 GN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4N SRN PHI2 GP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset
* Virtual grounds to VCM_IN and outputs shorted: C_I holds VCM_IN minus the output common mode, and the OTA input
* common mode, which nothing else sets, starts at VCM_IN. The outputs are not tied to VCM_OUT, a weak divider
* that the OTA's common-mode current would pull away.
XR1P VCM_IN RST GP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1N VCM_IN RST GN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2N OP RST ON VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2P OP RSTB ON VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
CW1 SLP VSS 3f
CW2 SLN VSS 3f
CW3 SRP VSS 3f
CW4 SRN VSS 3f
CW5 GP VSS 4f
CW6 GN VSS 4f
CW7 OP VSS 8f
CW8 ON VSS 8f
CW9 HP VSS 6f
CW10 HN VSS 6f
.ends hwp_int2
