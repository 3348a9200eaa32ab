PDK_ROOT ?= /opt/pdk
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_SPICE = $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice
KIT_LIBERTY = $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3

# Yosys's abc hangs where TMPDIR is long.
export TMPDIR = /tmp

.PHONY: all test signoff clean psr-all

all: build/cosim/hwp_control build/synth/hwp_control.spice

# control logic for d_cosim
build/cosim/hwp_control: benches/cosim/hwp_control_cosim.sv rtl/hwp_control.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# control logic as kit cells
build/synth/hwp_control.json: rtl/hwp_control.sv
	mkdir -p $(@D)
	yosys -q -l build/synth/yosys.log -p "read_slang $<; synth -top hwp_control -flatten; \
	  dfflibmap -liberty $(KIT_LIBERTY) -dont_use *lpflow*; abc -liberty $(KIT_LIBERTY) -dont_use *lpflow*; \
	  opt_clean -purge; hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  stat -liberty $(KIT_LIBERTY); write_json $@; write_verilog -noattr build/synth/hwp_control.v"

build/synth/hwp_control.spice: build/synth/hwp_control.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $(KIT_SPICE) $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/hacwienphase.toml

clean:
	rm -rf build

# all eight ripple cases of the supply-rejection bench, at each corner; too long for CI
psr-all: all
	for corner in tt ss_cold ff_hot; do \
	  HWP_PSR_CASES=all signoff sim signoff/hacwienphase.toml psr --corner $$corner --out build/psr-all/$$corner -j 1 \
	    | tee build/psr-all-$$corner.log; \
	done
