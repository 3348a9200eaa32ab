PDK_ROOT ?= /opt/pdk
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_SPICE = $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice
KIT_LIBERTY = $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3

# Yosys's abc hangs where TMPDIR is long.
export TMPDIR = /tmp

.PHONY: all layout test signoff clean psr-sweep psr-whole crossed-corners int2-transfer temperature-map

all: build/cosim/hwp_control build/logic/hwp_control_bench build/logic/hwp_control_reset \
  build/synth/hwp_control.spice build/synth/hwp_control_decks.spice build/core/hwp_core.spice layout

CONTROL = rtl/hwp_decimator.sv rtl/hwp_control.sv

# control logic for d_cosim
build/cosim/hwp_control: benches/cosim/hwp_control_cosim.sv $(CONTROL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# logic bench and reset test in Icarus
build/logic/hwp_control_bench build/logic/hwp_control_reset: build/logic/%: benches/logic/%.sv $(CONTROL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# control logic as kit cells
# The whole-circuit decks start from the DC operating point with RST held, so their copy of the logic waits four
# drive cycles after power-up in place of ten: the drive's three and one before them.
SYNTHESIS = yosys -q -l $(basename $@).log -p "read_slang $(1) $(CONTROL); synth -top hwp_control -flatten; \
  dfflibmap -liberty $(KIT_LIBERTY) -dont_use *lpflow*; abc -liberty $(KIT_LIBERTY) -dont_use *lpflow*; \
  opt_clean -purge; hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
  stat -liberty $(KIT_LIBERTY); write_json $@; write_verilog -noattr $(basename $@).v"

build/synth/hwp_control.json: $(CONTROL)
	mkdir -p $(@D)
	$(call SYNTHESIS,)

build/synth/hwp_control_decks.json: $(CONTROL)
	mkdir -p $(@D)
	$(call SYNTHESIS,-G WAIT_CYCLES=4)

build/synth/%.spice: build/synth/%.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $(KIT_SPICE) $@

# drawn leaves and the core, each written only when clean in Magic's full rules
# Magic runs in build/layout, so that its own files land there; errors go to stderr, the rest to magic.log.
DRAWN = hwp_bridge hwp_cint hwp_bias hwp_chopper hwp_opamp hwp_rail hwp_core
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN:%=build/layout/%.gds)

$(DRAWN:%=build/layout/%.gds) &: layout/hwp_core.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/hwp_core.tcl < /dev/null > magic.log

# the core's schematic with its leaves, for the core's own configuration, without the estimated wire loads
CORE_LEAVES = hwp_bias hwp_rail hwp_bridge hwp_opamp hwp_chopper hwp_cint
build/core/hwp_core.spice: $(CORE_LEAVES:%=cells/%.spice) cells/hwp_core.spice
	mkdir -p $(@D)
	cat $(CORE_LEAVES:%=cells/%.spice) > $@
	grep -v '^cw_' cells/hwp_core.spice >> $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/hacwienphase.toml

clean:
	rm -rf build

# every ripple timing of the psr bench at each corner and in the mismatch samples at tt; too long for CI
# It records the results in doc/psr_sweep.md and the worst timings, which CI runs, in benches/psr/worst.csv.
# PSR_JOBS sets how many decks each psr bench run keeps going at once; two bench runs go at once.
PSR_JOBS ?= 4
psr-sweep: all
	rm -rf build/psr-sweep
	name="make psr-sweep at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"; \
	HWP_PSR_SWEEP=1 HWP_PSR_JOBS=$(PSR_JOBS) signoff sim signoff/hacwienphase.toml psr --corner ss_cold,ff_hot --samples 0 \
	  --out build/psr-sweep/corners -j 2 | tee build/psr-sweep.log; \
	HWP_PSR_SWEEP=1 HWP_PSR_JOBS=$(PSR_JOBS) signoff sim signoff/hacwienphase.toml psr --corner tt \
	  --out build/psr-sweep/typical -j 2 | tee -a build/psr-sweep.log; \
	$(PYTHON) benches/psr/record_sweep.py build/psr-sweep "$$name"

# the psr bench's split against one deck of hwp_drive and hwp_core together, at each corner's worst timing
# It writes build/psr-whole.log; Supply rejection records the result.
psr-whole: all
	rm -rf build/psr-whole
	mkdir -p build
	status=0; HWP_PSR_WHOLE=1 HWP_PSR_JOBS=$(PSR_JOBS) signoff sim signoff/hacwienphase.toml psr \
	  --corner tt,ss_cold,ff_hot --samples 0 --out build/psr-whole -j 3 > build/psr-whole.log 2>&1 || status=1; \
	cat build/psr-whole.log; exit $$status

# the second integrator's block bench at the locked corners, outside CI
int2-transfer: all
	signoff sim benches/crossed/hacwienphase_crossed.toml int2_transfer --corner tt,ss_cold,ff_hot --samples 0 \
	  --out build/int2-transfer | tee build/int2-transfer.log

# each block's shortest bench and the modulator at four crossed corners, outside CI, into build/crossed/table.md
# MODULATOR_CORNERS=a,b narrows the modulator, which takes about 30 processor minutes a corner.
crossed-corners: all
	mkdir -p build/crossed
	signoff validate benches/crossed/hacwienphase_crossed.toml
	$(PYTHON) benches/crossed/table.py --name \
	  "make crossed-corners$${MODULATOR_CORNERS:+ MODULATOR_CORNERS=$$MODULATOR_CORNERS}" > build/crossed/name.txt
	status=0; corners=ss_hot,ff_cold,ss_cold_passives_low,ff_hot_passives_high; \
	signoff sim benches/crossed/hacwienphase_crossed.toml opamp_loop opamp_cmloop int1_zin int1_swing ota2_loop \
	  ota2_cmloop bias_start int2_transfer --corner $$corners --out build/crossed/blocks -j 4 > build/crossed/blocks.log 2>&1 \
	  || status=1; \
	cat build/crossed/blocks.log; \
	signoff sim benches/crossed/hacwienphase_crossed.toml modulator --corner $${MODULATOR_CORNERS:-$$corners} \
	  --out build/crossed/modulator -j 4 > build/crossed/modulator.log 2>&1 || status=1; \
	cat build/crossed/modulator.log; \
	$(PYTHON) benches/crossed/table.py benches/crossed/hacwienphase_crossed.toml build/crossed/name.txt \
	  build/crossed/blocks.log build/crossed/modulator.log > build/crossed/table.md || status=1; \
	cat build/crossed/table.md; exit $$status

# the fixed third-order map from the decimated result to temperature, fitted over the three corners
# It writes model/temperature_map.csv, which is committed, from the inaccuracy bench's noise-free conversions.
temperature-map: all
	rm -rf build/temperature-map
	HWP_MAP_POINTS=1 signoff sim signoff/hacwienphase.toml inaccuracy --corner tt,ss_cold,ff_hot --samples 0 \
	  --out build/temperature-map -j 3 > build/temperature-map.log
	cat build/temperature-map/spec/inaccuracy/*/command.log > build/temperature-map/points.log
	$(PYTHON) model/fit_map.py build/temperature-map/points.log \
	  "make temperature-map at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')" \
	  > build/temperature_map.csv
	mv build/temperature_map.csv model/temperature_map.csv
