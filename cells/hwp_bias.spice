.subckt hwp_bias VDD VSS IOPAMP IOTA2 VCM_IN VCM_OUT

* constant-gm core
* M1 carries the unit current as a diode; M2 is four units with the resistor in its source, so VSG1 = VSG2 + I*R
* and the gm of a unit device is about ln(4)/R in weak inversion (1/R in strong inversion).
xmp1 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ unit W/L = 4, long for low channel-length modulation
xmp2a ngate pgate src VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ K = 4: four units matched to xmp1
xmp2b ngate pgate src VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ K unit 2
xmp2c ngate pgate src VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ K unit 3
xmp2d ngate pgate src VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ K unit 4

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

* nmos mirror
xmn1 pgate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ unit, long for matching and output resistance
xmn2 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ diode, unit

* output mirrors
xmo1 IOPAMP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ IOPAMP unit 1 of 5
xmo2 IOPAMP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ IOPAMP unit 2
xmo3 IOPAMP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ IOPAMP unit 3
xmo4 IOPAMP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ IOPAMP unit 4
xmo5 IOPAMP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ IOPAMP unit 5
xmt1 IOTA2 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ IOTA2 unit 1 of 2
xmt2 IOTA2 ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ IOTA2 unit 2

* start-up
* Sense starts at VSS with the supply, so kick is high and xms pulls the PMOS gates down. Once the core runs,
* xmsense pulls sense to VDD, kick falls and the start-up carries no current; sense has no pull-down.
xmsense sense pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 1/8 of a unit, enough to flip the inverter
xmip kick sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ minimum inverter
xmin kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42         $ minimum inverter
xms pgate kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ weak, limits the start current
xcsense sense VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                 $ about 100 fF holds sense low while VDD ramps

* common-mode levels
* One string gives VCM_OUT = VDD/2 and VCM_IN = 11/36 VDD (0.55 V at 1.8 V) in the ratio 18:7:11.
* At power-up VCM_IN must charge both 30 pF integrating capacitors within the first reset (26 us), so the string
* runs at 4.5 uA, which puts its source resistance at VCM_IN near 85 kOhm.
xrtop VDD VCM_OUT sky130_fd_pr__res_generic_po w=1.5 l=5400       $ 18 parts, about 400 kOhm string for 4.5 uA
xrmid VCM_OUT VCM_IN sky130_fd_pr__res_generic_po w=1.5 l=2100    $ 7 parts
xrbot VCM_IN VSS sky130_fd_pr__res_generic_po w=1.5 l=3300        $ 11 parts

* decoupling
xcin VCM_IN VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70           $ about 10 pF against the reset charge
xcouth VDD VCM_OUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50         $ 5 pF; split between the rails so VCM_OUT follows VDD/2 at high frequency
xcoutl VCM_OUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50         $ 5 pF

* estimated wire loads
cw_pgate pgate VSS 10f
cw_ngate ngate VSS 10f
cw_src src VSS 5f
cw_rc3 rc3 VSS 5f
cw_rc6 rc6 VSS 5f
cw_rc9 rc9 VSS 5f
cw_sense sense VSS 2f
cw_kick kick VSS 2f

.ends hwp_bias
