# imagquad build, tests and sign-off

PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/imagquad_trim.sv

.PHONY: all rtl netlists layout layout-png synth test unit logic-test signoff ci blocks model mode-changes crossings clean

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

# project tests: measurements and logic
test: unit logic-test

unit:
	$(PYTHON) tests/run_unit.py

logic-test: build/rtl/trim_tb.vvp
	$(PYTHON) tests/run_logic.py build/rtl/trim_tb.vvp

build/rtl/trim_tb.vvp: $(RTL) tests/trim_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL) tests/trim_tb.sv

# sign-off of every configuration, whole
signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

ci: all test signoff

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

clean:
	rm -rf build
