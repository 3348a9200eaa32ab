.subckt hwp_rail VDD VSS VDDA RST RSTA

* filter
* 1 kOhm and 270 pF put the corner near 0.6 MHz, so the 20 MHz ripple reaches VDDA about 34 times weaker. The op-amp
* and the bias draw 37 to 82 uA through it, so VDDA sits 43 mV (ss_cold) to 81 mV (ff_hot) below VDD.
xrfilt VDD VDDA sky130_fd_pr__res_generic_po w=2 l=42.6           $ about 1 kOhm, 21 squares; wide for current
xcgate1 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=10.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1   $ 19.4 pF of gate in inversion, a quarter of the area of MIM; one row of 12 fingers of 20 um
xcgate2 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=10.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1   $ row
xcgate3 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=10.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1   $ row
xcgate4 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=10.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1   $ row
xcgate5 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=10.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1   $ row
xcgate6 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=10.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1   $ row
xcgate7 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=10.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1   $ row
xcgate8 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=10.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1   $ row
xcgate9 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=10.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1   $ row
xcgate10 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=10.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1  $ row
xcgate11 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=10.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1  $ row
xcgate12 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=10.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1  $ row
xcgate13 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=10.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1  $ row
xcgate14 VSS VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=10.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1  $ row, 272 pF in 14: fourteen rows fill the core's height beside Cint, and l = 10.3 keeps the gate area

* reset gate drive for the op-amp
* The op-amp's reset pmos sit on its AC-coupled output gates; a gate drive on VDD would put the ripple on them through
* their overlap, so the inverter runs from VDDA.
xresetn RSTA RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ minimum; it drives two minimum gates
xresetp RSTA RST VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.42 ps=2.42      $ low threshold, for its edge at 1.62 V

.ends hwp_rail
