# imagquad build, tests and sign-off

PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/imagquad_trim.sv

.PHONY: all rtl netlists layout layout-png synth flow test unit logic-test logic-bench signoff ci blocks model mode-changes crossings fast-samples plots system clean

all: rtl netlists synth layout

# logic for the system bench's d_cosim
rtl: build/rtl/imagquad_trim.vvp

build/rtl/imagquad_trim.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL)

# generated netlists
netlists: spice/bias_dac.spice

spice/bias_dac.spice: spice/bias_dac.py
	$(PYTHON) spice/bias_dac.py $@

# drawn core, written into build/layout
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/vdta_core.gds

build/layout/vdta_core.gds: layout/vdta_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/vdta_core.tcl > build/layout/vdta_core.log 2>&1 || { tail -20 build/layout/vdta_core.log; exit 1; }
	@grep "^vdta_core:" build/layout/vdta_core.log
	@test -s $@

# layout picture for the documents, outside CI (KLayout's Python module)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-png: build/layout/vdta_core.gds
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/vdta_core.gds doc/vdta_core_layout.png

# synthesis check of the trim logic
synth: build/rtl/imagquad_trim.json

build/rtl/imagquad_trim.json: $(RTL)
	@mkdir -p $(@D)
	yosys -q -p "read_slang $(RTL); synth -top imagquad_trim; check -assert; write_json $@"

# trim logic through the stock OpenROAD flow, about two minutes on two threads
flow:
	$(PYTHON) flow/trim_flow.py build/flow

# project tests: measurements and logic
test: unit logic-test

unit:
	$(PYTHON) tests/run_unit.py

# logic testbenches, built in LOGIC_DIR (the sign-off's logic bench points it at its own folder)
LOGIC_DIR ?= build/rtl
LOGIC_BENCHES := $(LOGIC_DIR)/trim_tb.vvp $(LOGIC_DIR)/trim_reset_tb.vvp

logic-test: $(LOGIC_BENCHES)
	$(PYTHON) tests/run_logic.py $(LOGIC_BENCHES)

logic-bench: $(LOGIC_BENCHES)
	$(PYTHON) tests/run_logic.py --figures $(LOGIC_BENCHES)

$(LOGIC_DIR)/trim_tb.vvp: $(RTL) model/imagquad.sv tests/trim_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL) model/imagquad.sv tests/trim_tb.sv

$(LOGIC_DIR)/trim_reset_tb.vvp: $(RTL) tests/trim_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL) tests/trim_reset_tb.sv

# Sign off every configuration, whole. The first runs in the foreground and the others beside it,
# each printed when it ends, because the drawn core's run takes under a minute of the first's hour.
FIRST_CONFIG := $(firstword $(CONFIGS))
OTHER_CONFIGS := $(wordlist 2,$(words $(CONFIGS)),$(CONFIGS))
signoff: all
	@mkdir -p build/signoff-logs && rm -f build/signoff-logs/*.status
	@for config in $(OTHER_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( $(SIGNOFF) run $$config > build/signoff-logs/$$name.log 2>&1; echo $$? > build/signoff-logs/$$name.status ) & \
	done; \
	echo "signoff run $(FIRST_CONFIG)"; $(SIGNOFF) run $(FIRST_CONFIG); status=$$?; wait; \
	for config in $(OTHER_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; cat build/signoff-logs/$$name.log; \
	    test "$$(cat build/signoff-logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

ci: all test signoff

# the whole oscillator with its trim logic at one corner: code, frequency, phase, amplitude and THD
system: all
	$(SIGNOFF) sim signoff/imagquad.toml system --corner $(CORNER)

# block benches at one corner, for design and the datasheet
CORNER ?= tt
BLOCK_BENCHES := vdta_dc vdta_ac bias_dac_dc ref_ladder comparator peak_detector agc_ota_ac loss_excess_dc
blocks: all
	@for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim signoff/imagquad.toml $$bench --corner $(CORNER) || exit 1; done

# model parameters and checks at one corner, written to build/signoff/imagquad.sim.model/spec/model/$(CORNER)
model: netlists layout
	$(SIGNOFF) sim signoff/imagquad.toml model --corner $(CORNER)

# mode changes outside CI: disables, a supply ramp and a large disturbance, recorded in doc/
# MODE_REFERENCE may name a system bench waveform (system.dat) at tt to take the disable instants from
MODE_REFERENCE ?=
mode-changes: all
	$(PYTHON) scripts/mode_changes.py doc/mode_changes.md $(if $(MODE_REFERENCE),--reference $(MODE_REFERENCE))

# every block bench, the range deck and the system deck at the crossings, outside CI, written to doc/
CROSSING_CORES ?= 8
crossings: all
	$(PYTHON) scripts/crossings.py doc/crossings.md $(BLOCK_BENCHES) range system -j $(CROSSING_CORES)

# the system bench at fast over the ten mismatch samples, outside CI, written as the last section of
# doc/crossings.md (review finding D6: THD over the fast samples)
fast-samples: all
	$(PYTHON) scripts/fast_samples.py doc/crossings.md -j $(CROSSING_CORES)

# datasheet plots outside CI, from a whole run of signoff/imagquad.toml and doc/crossings.md
PLOT_RUN ?= build/signoff/imagquad
plots:
	$(PYTHON) -m pip install -q matplotlib numpy
	$(PYTHON) scripts/datasheet_plots.py --run $(PLOT_RUN)

clean:
	rm -rf build
