.subckt hwp_drive VDD VSS CLK DRV CHOP DRVP DRVN CHOPP CHOPN

* drive supply filter
* 3 kOhm and 117 pF put the corner near 0.45 MHz (0.55 MHz with resistors and capacitors low). Gate capacitance
* under the MIM units gives three quarters of it in the MIM units' area.
xrfilt VDD VDRV sky130_fd_pr__res_generic_po w=2 l=128          $ about 3 kOhm, wide for current
xcfilt1 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=65 l=65           $ 8.5 pF unit of four
xcfilt2 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=65 l=65           $ unit 2
xcfilt3 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=65 l=65           $ unit 3
xcfilt4 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=65 l=65           $ unit 4
xcgate1 VSS VDRV VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=11 nf=4 ad=34.8 as=52.2 pd=241.2 ps=361.7    $ 20.8 pF of gate in inversion under MIM unit 1
xcgate2 VSS VDRV VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=11 nf=4 ad=34.8 as=52.2 pd=241.2 ps=361.7    $ under unit 2
xcgate3 VSS VDRV VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=11 nf=4 ad=34.8 as=52.2 pd=241.2 ps=361.7    $ under unit 3
xcgate4 VSS VDRV VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=11 nf=4 ad=34.8 as=52.2 pd=241.2 ps=361.7    $ under unit 4

* falling-edge clock
xclkinv CLK VSS VSS VDRV VDRV clkb sky130_fd_sc_hd__clkinv_2

* retiming flip-flops
* One flip-flop a signal with both outputs: the two sides of a pair leave the same slave latch, so they see the
* same clock-to-output delay, and half the flip-flops load the clock.
xffdrv clkb DRV VSS VSS VDRV VDRV qdrv qdrvb sky130_fd_sc_hd__dfxbp_1     $ DRVP = not of qdrvb, DRVN = not of qdrv
xffchop clkb CHOP VSS VSS VDRV VDRV qchop qchopb sky130_fd_sc_hd__dfxbp_1  $ CHOPP = qchop, CHOPN = qchopb

* bridge drive predrivers
* The kit's high-threshold PMOS makes rising edges slow, so the predrivers are strong to keep the skew small.
* The wide stages are drawn as single multi-finger devices; as kit cells they cost a transistor model per finger.
xpredp1 qdrvb VSS VSS VDRV VDRV pdp1 sky130_fd_sc_hd__inv_2
xpredp2n pdp2 pdp1 VSS VSS sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 nf=12 ad=1.13 as=1.35 pd=11.3 ps=13.5             $ the kit inv_12's widths as one 12-finger device
xpredp2p pdp2 pdp1 VDRV VDRV sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=12 ad=1.74 as=2.09 pd=15.5 ps=18.6           $ kit inv_12 pmos widths
xpredn1 qdrv VSS VSS VDRV VDRV pdn1 sky130_fd_sc_hd__inv_2
xpredn2n pdn2 pdn1 VSS VSS sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 nf=12 ad=1.13 as=1.35 pd=11.3 ps=13.5             $ matched to xpredp2n
xpredn2p pdn2 pdn1 VDRV VDRV sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=12 ad=1.74 as=2.09 pd=15.5 ps=18.6           $ matched to xpredp2p

* bridge drive output inverters
* R_on of at most 64 ohm at ss_cold; the standard PMOS has 1.14 V threshold there, hence its width.
xdrvpp DRVP pdp2 VDRV VDRV sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2   $ 16 fingers of 6, about 47 ohm at ss_cold
xdrvpn DRVP pdp2 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.5 ps=32.1          $ 12 fingers of 2, about 33 ohm at ss_cold, sized for equal edges
xdrvnp DRVN pdn2 VDRV VDRV sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2   $ matched to xdrvpp
xdrvnn DRVN pdn2 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.5 ps=32.1          $ matched to xdrvpn

* chopper drive
xchopp1 qchop VSS VSS VDRV VDRV cpp1 sky130_fd_sc_hd__inv_2
xchopp2n CHOPP cpp1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=8 ad=0.75 as=0.9 pd=7.5 ps=9.0                  $ the kit inv_8's widths: 150 fF of switch gates in about 100 ps
xchopp2p CHOPP cpp1 VDRV VDRV sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=8 ad=1.16 as=1.39 pd=10.3 ps=12.4              $ kit inv_8 pmos widths
xchopn1 qchopb VSS VSS VDRV VDRV cpn1 sky130_fd_sc_hd__inv_2
xchopn2n CHOPN cpn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=8 ad=0.75 as=0.9 pd=7.5 ps=9.0                  $ matched to xchopp2n
xchopn2p CHOPN cpn1 VDRV VDRV sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=8 ad=1.16 as=1.39 pd=10.3 ps=12.4              $ matched to xchopp2p

* estimated wire loads
cw_vdrv VDRV VSS 50f
cw_clkb clkb VSS 10f
cw_qdrv qdrv VSS 3f
cw_qdrvb qdrvb VSS 3f
cw_qchop qchop VSS 3f
cw_qchopb qchopb VSS 3f
cw_pdp1 pdp1 VSS 2f
cw_pdn1 pdn1 VSS 2f
cw_pdp2 pdp2 VSS 15f
cw_pdn2 pdn2 VSS 15f
cw_cpp1 cpp1 VSS 2f
cw_cpn1 cpn1 VSS 2f
cw_drvp DRVP VSS 20f
cw_drvn DRVN VSS 20f
cw_chopp CHOPP VSS 20f
cw_chopn CHOPN VSS 20f

.ends hwp_drive
