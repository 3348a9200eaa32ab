* control logic in Icarus, outside the IP's supply
vreset reset_source 0 pwl(0 0 200n 0 201n {vdd})
venable enable_source 0 {vdd}
vmode mode_source 0 {vdd}
aread [clk reset_source enable_source mode_source bs] [dclk dreset denable dmode dbs] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
acontrol [dclk dreset denable dmode dbs] [ddrv dchop dphi1 dphi2 dlatch drst dbsr] null control
.model control d_cosim simulation="ivlng" sim_args=["hwp_control"]
awrite [ddrv dchop dphi1 dphi2 dlatch drst dbsr] [drv chop phi1 phi2 latch rst bsr] to_cells
.model to_cells dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
xtop vdd vss clk drv chop phi1 phi2 latch rst bs hwp_top

.save v(rst) v(drv) v(xtop.chopp) v(latch) v(vdd) i(vsupply)
.control
set num_threads=1
tran 1n 48u 0 2n
write cosim.raw
.endc
