.subckt hwp_bridge VSS DRVP DRVN INP INN

* positive half: series arm
xcsp drvp_top DRVP sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85   $ C_s 5 pF, bottom plate on the low-impedance drive side
xrsp1 drvp_top sp1 sky130_fd_pr__res_generic_po w=1 l=156.7    $ R_s segment 8 kOhm; 8 in series give 64 kOhm
xrsp2 sp1 sp2 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_s segment
xrsp3 sp2 sp3 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_s segment
xrsp4 sp3 sp4 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_s segment
xrsp5 sp4 sp5 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_s segment
xrsp6 sp5 sp6 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_s segment
xrsp7 sp6 sp7 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_s segment
xrsp8 sp7 XP sky130_fd_pr__res_generic_po w=1 l=156.7          $ R_s segment

* positive half: shunt resistor into the virtual ground
xrpp1 XP pp1 sky130_fd_pr__res_generic_po w=1 l=156.7          $ R_p segment 8 kOhm, same geometry as R_s for matching
xrpp2 pp1 pp2 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_p segment
xrpp3 pp2 pp3 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_p segment
xrpp4 pp3 pp4 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_p segment
xrpp5 pp4 pp5 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_p segment
xrpp6 pp5 pp6 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_p segment
xrpp7 pp6 pp7 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_p segment
xrpp8 pp7 INP sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_p segment

* negative half: series arm
xcsn drvn_top DRVN sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85   $ C_s 5 pF, matched to the positive half
xrsn1 drvn_top sn1 sky130_fd_pr__res_generic_po w=1 l=156.7    $ R_s segment
xrsn2 sn1 sn2 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_s segment
xrsn3 sn2 sn3 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_s segment
xrsn4 sn3 sn4 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_s segment
xrsn5 sn4 sn5 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_s segment
xrsn6 sn5 sn6 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_s segment
xrsn7 sn6 sn7 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_s segment
xrsn8 sn7 XN sky130_fd_pr__res_generic_po w=1 l=156.7          $ R_s segment

* negative half: shunt resistor into the virtual ground
xrpn1 XN pn1 sky130_fd_pr__res_generic_po w=1 l=156.7          $ R_p segment
xrpn2 pn1 pn2 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_p segment
xrpn3 pn2 pn3 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_p segment
xrpn4 pn3 pn4 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_p segment
xrpn5 pn4 pn5 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_p segment
xrpn6 pn5 pn6 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_p segment
xrpn7 pn6 pn7 sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_p segment
xrpn8 pn7 INN sky130_fd_pr__res_generic_po w=1 l=156.7         $ R_p segment

* shunt capacitor
* One floating 2.5 pF between the two halves acts as 5 pF to ground for the differential signal, so ground ripple does not enter the bridge.
xcp XP XN sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21           $ C_WB/2

* estimated parasitics
* MIM bottom plates on met3 about 0.04 fF/um^2 to substrate, poly over field about 0.1 fF/um^2, routing about 10 fF a node.
cpar_dp DRVP VSS 110f
cpar_dn DRVN VSS 110f
cpar_tp drvp_top VSS 18f
cpar_tn drvn_top VSS 18f
cpar_sp2 sp2 VSS 16f
cpar_sn2 sn2 VSS 16f
cpar_sp4 sp4 VSS 16f
cpar_sn4 sn4 VSS 16f
cpar_sp6 sp6 VSS 16f
cpar_sn6 sn6 VSS 16f
cpar_xp XP VSS 75f
cpar_xn XN VSS 75f
cpar_pp2 pp2 VSS 16f
cpar_pn2 pn2 VSS 16f
cpar_pp4 pp4 VSS 16f
cpar_pn4 pn4 VSS 16f
cpar_pp6 pp6 VSS 16f
cpar_pn6 pn6 VSS 16f
cpar_ip INP VSS 18f
cpar_in INN VSS 18f

.ends hwp_bridge
