.subckt hwp_comparator VDD VSS LATCH INP INN FFP FFN BS BSB

* feed-forward weight a = ff_w/2, the width ratio of the two input pairs at equal length and common mode
.param ff_w=2

* clocked tail
* wide enough that the input pairs, not the tail, limit the first phase at ss_cold
XMT TAIL LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pairs sharing the tail
* int2 outputs; 2 x 0.3 um gives about 11 mV of offset sigma (12 seeds at tt), which the integrators shape, with small kickback
XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* held int1 outputs, same length so that gm scales with width
XM3 DP FFP TAIL VSS sky130_fd_pr__nfet_01v8 w={ff_w} l=0.3 ad={0.29*ff_w} as={0.29*ff_w} pd={2*(ff_w+0.29)} ps={2*(ff_w+0.29)}
XM4 DN FFN TAIL VSS sky130_fd_pr__nfet_01v8 w={ff_w} l=0.3 ad={0.29*ff_w} as={0.29*ff_w} pd={2*(ff_w+0.29)} ps={2*(ff_w+0.29)}

* regenerative latch
* OA falls first when the positive inputs are higher
XN1 OA OB DP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 OB OA DN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low-threshold p-type for regeneration speed at 1.62 V
XP1 OA OB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 OB OA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while LATCH is low
* standard-threshold p-type: full gate drive, low leakage while deciding
XR1 OA LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2 OB LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR3 DP LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR4 DN LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffers
* inverters give OA and OB a load that does not depend on the latch state
XB1 OA VSS VSS VDD VDD SA sky130_fd_sc_hd__inv_1
XB2 OB VSS VSS VDD VDD SB sky130_fd_sc_hd__inv_1

* set-reset latch
* holds the decision while LATCH is low, when SA and SB are both low
XL1 SB BSB VSS VSS VDD VDD BS sky130_fd_sc_hd__nor2_1
XL2 SA BS VSS VSS VDD VDD BSB sky130_fd_sc_hd__nor2_1

* estimated wire loads
CW1 TAIL VSS 2f
CW2 DP VSS 2f
CW3 DN VSS 2f
CW4 OA VSS 3f
CW5 OB VSS 3f
CW6 BS VSS 3f
CW7 BSB VSS 3f
CW8 SA VSS 2f
CW9 SB VSS 2f
.ends hwp_comparator
