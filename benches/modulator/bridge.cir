* drive and bridge into virtual grounds held at VCM_IN by ammeters
xdrive vdd vss clk drv chop drvp drvn chopp chopn hwp_drive
xbridge vss drvp drvn inp inn hwp_bridge
vcurrent_p inp vcm_in 0
vcurrent_n inn vcm_in 0
vvcm_in vcm_in 0 0.55
vpattern bs_logic 0 0
cchop_p chopp vss 600f
cchop_n chopn vss 600f

.save v(drvp) v(drvn) v(chopp) v(rst) i(vcurrent_p) i(vcurrent_n)
.control
set num_threads=1
tran 0.5n 40u 0 1n
write bridge.raw
.endc
