.subckt hwp_ota2 VDD VSS INP INN OUTP OUTN VCM_OUT PHI1 PHI1B PHI2 PHI2B IBIAS

* bias input
* diode at the 2 uA sink, long for mirror accuracy
XMBD IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail and top current sources
* tail 4 uA, two copies of the diode, so that the PHI2 transfer settles within its step at ss_cold
XMT TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* top sources 1 uA each, half the diode width
XMTP TOPP IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN TOPN IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* wide for moderate inversion (gm/I near 15 /V at 2 uA, 28 uS at tt); bulk on the tail removes body effect at 1.62 V
XM1 FOLDP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 FOLDN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* folding sinks under common-mode control
* 3 uA each at 2 uA per square, matched to the reference diode on VBN, so the cascodes keep 1 uA
XMSP FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSN FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cascodes
* short and wide so that the folding node pole sits far above the unity-gain frequency
XMCN OUTN VCN FOLDP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP OUTP VCN FOLDN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN OUTN VCP TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP OUTP VCP TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference for the common-mode feedback
* 0.5 uA mirror into a diode at the sinks' current density
XMB1 VBN IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascode gate biases
* 0.25 uA into long diodes whose gate drive exceeds the cascodes' by about one saturation voltage
XMB3 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB4 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB5 VCN IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB6 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* switched-capacitor common-mode feedback
* sensing capacitors, 50 fF each against about 75 fF of sink gate capacitance
XCCP OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCN OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* refresh capacitors, 250 fF: 70 % of the error removed per cycle, so the three reset cycles settle the common mode
XCSP SAP SBP sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCSN SAN SBN sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* start-up clamp
* Back-to-back diodes hold CMC within a threshold of VBN at power-up and in the operating point, where
* CMC has no other DC path; near balance they are open (teraohms) and leave the switched loop alone.
* low-threshold so that their leakage, not the simulator's gmin or junction leakage, sets CMC in the operating point
XCL1 CMC CMC VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCL2 VBN VBN CMC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference decoupling
* 0.45 pF keeps the refresh capacitors' charge from kicking VBN, which also biases the p-type cascodes
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* refresh switches, PHI1: across the sensing capacitors
* transmission gates at the output level, n-type alone at the sink gate level
XSA1P OUTP PHI1 SAP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA2P OUTP PHI1B SAP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA1N OUTN PHI1 SAN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA2N OUTN PHI1B SAN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB1P CMC PHI1 SBP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB1N CMC PHI1 SBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* refresh switches, outside PHI1: onto VCM_OUT and VBN
* Charged whenever PHI1 is low, PHI2 included, so that the refresh capacitors hold the reference charge from the
* operating point on; PHI2 and PHI2B are therefore not used. The brief overlap at the PHI1 edges moves a few fC.
XSC1P VCM_OUT PHI1B SAP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSC2P VCM_OUT PHI1 SAP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSC1N VCM_OUT PHI1B SAN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSC2N VCM_OUT PHI1 SAN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD1P VBN PHI1B SBP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD1N VBN PHI1B SBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
CW1 TAIL VSS 3f
CW2 FOLDP VSS 3f
CW3 FOLDN VSS 3f
CW4 TOPP VSS 2f
CW5 TOPN VSS 2f
CW6 OUTP VSS 5f
CW7 OUTN VSS 5f
CW8 CMC VSS 4f
CW9 IBIAS VSS 5f
CW10 VBN VSS 5f
CW11 VCP VSS 3f
CW12 VCN VSS 3f
CW13 SAP VSS 2f
CW14 SAN VSS 2f
CW15 SBP VSS 2f
CW16 SBN VSS 2f
.ends hwp_ota2
