.subckt hwp_cint VDD VSS C1I C1O C2I C2O INP INN OUTP OUTN VCM_IN RST RSTB

* capacitor 1, four 7.5 pF units
* Top plates on the virtual-ground side; the bottom plates' substrate load falls on the op-amp outputs.
xc1a C1I C1O sky130_fd_pr__cap_mim_m3_1 w=61.09 l=61.09    $ 7.5 pF unit, 30 pF in four
xc1b C1I C1O sky130_fd_pr__cap_mim_m3_1 w=61.09 l=61.09    $ unit 2
xc1c C1I C1O sky130_fd_pr__cap_mim_m3_1 w=61.09 l=61.09    $ unit 3
xc1d C1I C1O sky130_fd_pr__cap_mim_m3_1 w=61.09 l=61.09    $ unit 4

* capacitor 2
xc2a C2I C2O sky130_fd_pr__cap_mim_m3_1 w=61.09 l=61.09    $ matched to capacitor 1
xc2b C2I C2O sky130_fd_pr__cap_mim_m3_1 w=61.09 l=61.09    $ unit 2
xc2c C2I C2O sky130_fd_pr__cap_mim_m3_1 w=61.09 l=61.09    $ unit 3
xc2d C2I C2O sky130_fd_pr__cap_mim_m3_1 w=61.09 l=61.09    $ unit 4

* reset, virtual grounds
xrip INP RST VCM_IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ about 1.5 kOhm holds the bridge current's ripple to a few mV; junction and off leakage stay small
xrin INN RST VCM_IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ matched to xrip

* reset, outputs
* The outputs are shorted to each other, not tied to VCM_OUT: VCM_OUT is the CMFB's reference, and a switch from the
* outputs to it would close the common-mode loop on its own reference. The CMFB holds the shorted outputs at VCM_OUT.
xron OUTP RST OUTN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ transmission gate nmos; it must overpower the op-amp, which the bridge current drives during RST
xrop OUTP RSTB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ transmission gate pmos, twice the nmos width

* estimated wire loads
* MIM bottom plates on met3, about 0.04 fF/um^2 over 15000 um^2 a capacitor.
cw_c1o C1O VSS 600f
cw_c2o C2O VSS 600f
cw_c1i C1I VSS 20f
cw_c2i C2I VSS 20f
cw_inp INP VSS 10f
cw_inn INN VSS 10f
cw_outp OUTP VSS 10f
cw_outn OUTN VSS 10f
cw_rst RST VSS 5f
cw_rstb RSTB VSS 5f

.ends hwp_cint
