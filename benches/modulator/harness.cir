.param tstep=166.6667n
* trtol 20 loosens the truncation-error step control; at tt the default left the time points unchanged (design failures)
.options klu trtol=20

* supply
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vground vss 0 0

* clock, through a kit clock buffer
vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5*tstep-0.2n} {tstep})
xclock clock_source vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cclock clk vss 30f

* control logic in Icarus
vreset reset_source 0 pwl(0 0 200n 0 201n {vdd})
venable enable_source 0 {vdd}
vmode mode_source 0 {vdd}
aread [clk reset_source enable_source mode_source bs_logic] [dclk dreset denable dmode dbs] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
acontrol [dclk dreset denable dmode dbs] [ddrv dchop dphi1 dphi2 dlatch drst dbsr] null control
.model control d_cosim simulation="ivlng" sim_args=["hwp_control"]
awrite [ddrv dchop dphi1 dphi2 dlatch drst dbsr] [drv chop phi1 phi2 latch rst bsr] to_cells
.model to_cells dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
