.subckt hwp_bias VDD VSS IOPAMP IOTA2 VCM_IN VCM_OUT

* constant-gm core
* M1 carries the unit current as a diode; M2 is four units with the resistor in its source, so VSG1 = VSG2 + I*R
* and the gm of a unit device is about ln(4)/R in weak inversion (1/R in strong inversion).
* Drawn in one row, dummy 2a 2b 1 2c 2d dummy, each unit two fingers of 8 um.
xmp1 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ unit W/L = 4, long for low channel-length modulation
xmp2a ngate pgate src VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ K = 4: four units matched to xmp1
xmp2b ngate pgate src VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ K unit 2
xmp2c ngate pgate src VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ K unit 3
xmp2d ngate pgate src VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ K unit 4
xmpd1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ dummy at the left end of the row
xmpd2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ dummy at the right end of the row

* core resistor: bridge segments, so the current tracks R_WB
xrc1 VDD rc1 sky130_fd_pr__res_generic_po w=1 l=156.7    $ 8 kOhm segment, the bridge's geometry
xrc2 rc1 rc2 sky130_fd_pr__res_generic_po w=1 l=156.7    $ segment
xrc3 rc2 rc3 sky130_fd_pr__res_generic_po w=1 l=156.7    $ segment
xrc4 rc3 rc4 sky130_fd_pr__res_generic_po w=1 l=156.7    $ segment
xrc5 rc4 rc5 sky130_fd_pr__res_generic_po w=1 l=156.7    $ segment
xrc6 rc5 rc6 sky130_fd_pr__res_generic_po w=1 l=156.7    $ segment
xrc7 rc6 rc7 sky130_fd_pr__res_generic_po w=1 l=156.7    $ segment
xrc8 rc7 rc8 sky130_fd_pr__res_generic_po w=1 l=156.7    $ segment
xrc9 rc8 rc9 sky130_fd_pr__res_generic_po w=1 l=156.7    $ segment
xrc10 rc9 src sky130_fd_pr__res_generic_po w=1 l=78.35   $ half segment; 76 kOhm in all sets 1 uA a unit at tt
xrcd1 VSS VSS sky130_fd_pr__res_generic_po w=1 l=156.7    $ dummy segment at the left end of the array
xrcd2 VSS VSS sky130_fd_pr__res_generic_po w=1 l=156.7    $ dummy segment at the right end of the array

* nmos mirror and outputs in one row: dummy o t o n1 o n2 o t o dummy, o for IOPAMP and t for IOTA2
xmn1 pgate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ unit, long for matching and output resistance
xmn2 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ diode, unit
xmo1 IOPAMP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ IOPAMP unit 1 of 5
xmo2 IOPAMP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ IOPAMP unit 2
xmo3 IOPAMP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ IOPAMP unit 3
xmo4 IOPAMP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ IOPAMP unit 4
xmo5 IOPAMP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ IOPAMP unit 5
xmt1 IOTA2 tgate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ IOTA2 unit 1 of 2
xmt2 IOTA2 tgate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ IOTA2 unit 2
xmnd1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ dummy at the left end of the row
xmnd2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ dummy at the right end of the row

* OTA2's sink gate
* OTA2 stays on VDD, and its diode makes the IOTA2 drains follow VDD's edges. Through the overlap of a shared gate
* that would reach the op-amp's bias, so the IOTA2 units have a gate of their own, filtered from ngate.
xrtg ngate VDD tgate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ triode, about 150 kOhm
xctg tgate VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                              $ about 0.5 pF: corner near 2 MHz, a few hundred fF of overlap charge stays on it

* start-up
* Sense starts at VSS with the supply, so kick is high and xms pulls the PMOS gates down. Once the core runs,
* xmsense pulls sense to VDD, kick falls and the start-up carries no current; sense has no pull-down.
xmsense sense pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 1/8 of a unit, enough to flip the inverter
xmip kick sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ minimum inverter
xmin kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42         $ minimum inverter
xms pgate kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ weak, limits the start current
xcsense sense VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                 $ about 100 fF holds sense low while VDD ramps

* common-mode levels
* One string gives VCM_OUT = VDD/2 and VCM_IN = 11/36 VDD (0.55 V at 1.8 V) in the ratio 18:7:11, drawn as 36, 14
* and 22 equal segments of 150 um in one array, so the ratio is set by counts.
* At power-up VCM_IN must charge both 30 pF integrating capacitors within the first reset (26 us), so the string
* runs at 4.5 uA, which puts its source resistance at VCM_IN near 85 kOhm.
xrbot1 lv1 VSS sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment 1 of 22: 11 parts
xrbot2 lv2 lv1 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot3 lv3 lv2 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot4 lv4 lv3 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot5 lv5 lv4 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot6 lv6 lv5 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot7 lv7 lv6 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot8 lv8 lv7 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot9 lv9 lv8 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot10 lv10 lv9 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot11 lv11 lv10 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot12 lv12 lv11 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot13 lv13 lv12 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot14 lv14 lv13 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot15 lv15 lv14 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot16 lv16 lv15 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot17 lv17 lv16 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot18 lv18 lv17 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot19 lv19 lv18 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot20 lv20 lv19 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot21 lv21 lv20 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrbot22 VCM_IN lv21 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrmid1 lv23 VCM_IN sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment 1 of 14: 7 parts
xrmid2 lv24 lv23 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrmid3 lv25 lv24 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrmid4 lv26 lv25 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrmid5 lv27 lv26 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrmid6 lv28 lv27 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrmid7 lv29 lv28 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrmid8 lv30 lv29 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrmid9 lv31 lv30 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrmid10 lv32 lv31 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrmid11 lv33 lv32 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrmid12 lv34 lv33 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrmid13 lv35 lv34 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrmid14 VCM_OUT lv35 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop1 lv37 VCM_OUT sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment 1 of 36: 18 parts, about 400 kOhm string for 4.5 uA
xrtop2 lv38 lv37 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop3 lv39 lv38 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop4 lv40 lv39 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop5 lv41 lv40 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop6 lv42 lv41 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop7 lv43 lv42 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop8 lv44 lv43 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop9 lv45 lv44 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop10 lv46 lv45 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop11 lv47 lv46 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop12 lv48 lv47 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop13 lv49 lv48 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop14 lv50 lv49 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop15 lv51 lv50 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop16 lv52 lv51 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop17 lv53 lv52 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop18 lv54 lv53 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop19 lv55 lv54 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop20 lv56 lv55 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop21 lv57 lv56 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop22 lv58 lv57 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop23 lv59 lv58 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop24 lv60 lv59 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop25 lv61 lv60 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop26 lv62 lv61 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop27 lv63 lv62 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop28 lv64 lv63 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop29 lv65 lv64 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop30 lv66 lv65 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop31 lv67 lv66 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop32 lv68 lv67 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop33 lv69 lv68 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop34 lv70 lv69 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop35 lv71 lv70 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrtop36 VDD lv71 sky130_fd_pr__res_generic_po w=1.5 l=150    $ segment
xrld1 VSS VSS sky130_fd_pr__res_generic_po w=1.5 l=150    $ dummy segment at the left end of the string
xrld2 VSS VSS sky130_fd_pr__res_generic_po w=1.5 l=150    $ dummy segment at the right end of the string

* decoupling, in units of at most 30 um a side
xcin1 VCM_IN VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2    $ 9.85 pF in nine units against the reset charge
xcin2 VCM_IN VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2    $ unit
xcin3 VCM_IN VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2    $ unit
xcin4 VCM_IN VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2    $ unit
xcin5 VCM_IN VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2    $ unit
xcin6 VCM_IN VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2    $ unit
xcin7 VCM_IN VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2    $ unit
xcin8 VCM_IN VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2    $ unit
xcin9 VCM_IN VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2    $ unit
xcouth1 VDD VCM_OUT sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9    $ 5 pF in four units; split between the rails so VCM_OUT follows VDD/2 at high frequency
xcouth2 VDD VCM_OUT sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9    $ unit
xcouth3 VDD VCM_OUT sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9    $ unit
xcouth4 VDD VCM_OUT sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9    $ unit
xcoutl1 VCM_OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9    $ 5 pF in four units
xcoutl2 VCM_OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9    $ unit
xcoutl3 VCM_OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9    $ unit
xcoutl4 VCM_OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9    $ unit

.ends hwp_bias
