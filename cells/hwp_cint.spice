.subckt hwp_cint VDD VSS C1I C1O C2I C2O INP INN OUTP OUTN VCM_IN RST RSTB

* capacitor 1, 18 units
* Top plates on the virtual-ground side; the bottom plates' substrate load falls on the op-amp outputs.
* The generator draws at most 30 um a side, so each capacitor is 18 units in a 6 x 6 checkerboard with the other.
xc1_01 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ 1.667 pF unit with its perimeter term, 30.0 pF in 18
xc1_02 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_03 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_04 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_05 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_06 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_07 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_08 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_09 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_10 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_11 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_12 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_13 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_14 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_15 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_16 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_17 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc1_18 C1I C1O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit

* capacitor 2
xc2_01 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ matched to capacitor 1, its units interleaved with it in common centroid
xc2_02 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_03 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_04 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_05 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_06 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_07 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_08 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_09 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_10 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_11 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_12 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_13 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_14 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_15 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_16 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_17 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit
xc2_18 C2I C2O sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71    $ unit

* reset, virtual grounds
xrip INP RST VCM_IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ about 1.5 kOhm holds the bridge current's ripple to a few mV; junction and off leakage stay small
xrin INN RST VCM_IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ matched to xrip

* reset, outputs
* The outputs are shorted to each other, not tied to VCM_OUT: VCM_OUT is the CMFB's reference, and a switch from the
* outputs to it would close the common-mode loop on its own reference. The CMFB holds the shorted outputs at VCM_OUT.
xron OUTP RST OUTN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ transmission gate nmos; it must overpower the op-amp, which the bridge current drives during RST
xrop OUTP RSTB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ transmission gate pmos, twice the nmos width

.ends hwp_cint
