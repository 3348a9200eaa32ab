.subckt hwp_bridge VSS DRVP DRVN INP INN

* All capacitors are one 1.25 pF unit (the generator draws at most 30 um a side), in a common-centroid array.

* positive half: series arm
xcsp1 drvp_top DRVP sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84   $ C_s unit 1.25 pF, four give 5 pF; bottom plate on the low-impedance drive side
xcsp2 drvp_top DRVP sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84   $ C_s unit
xcsp3 drvp_top DRVP sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84   $ C_s unit
xcsp4 drvp_top DRVP sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84   $ C_s unit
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
xcsn1 drvn_top DRVN sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84   $ C_s unit, matched to the positive half
xcsn2 drvn_top DRVN sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84   $ C_s unit
xcsn3 drvn_top DRVN sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84   $ C_s unit
xcsn4 drvn_top DRVN sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84   $ C_s unit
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
* The two units face opposite ways, so XP and XN each carry one bottom plate.
xcp1 XP XN sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84           $ C_WB/4, top plate on XP
xcp2 XN XP sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84           $ C_WB/4, top plate on XN

.ends hwp_bridge
