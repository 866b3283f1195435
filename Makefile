# ----------------------------------------------------------------------------
# Makefile                   build, benches and sign-off of Dievra
# ----------------------------------------------------------------------------

CONFIG   := signoff/dievra.toml
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BENCHES  := dc sparams pout_hi pout_lo chain chain_lo coil predriver bias loadline
CORNERS  := tt ss_hot ss_cold ff_cold
CROSSINGS := ff_hot_low ff_passive_high ss_passive_low
CTRL     := build/ctrl/dievra_ctrl.spice build/ctrl/codes.inc
WIRED    := build/wired/dievra_core.spice

export PDK_ROOT FLOW_HOME

.PHONY: all build test loadline network sweep wired sparams crossings layout pex layout-png model plots clean

# ----------------------------------------------------------------------------
# Main job: build, every bench at tt, results
# ----------------------------------------------------------------------------

all: build
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@python3 scripts/results.py $(BENCHES)

build: $(CTRL) pex

# ----------------------------------------------------------------------------
# Sequencer netlist and bank codes
# ----------------------------------------------------------------------------

build/ctrl/dievra_ctrl.json: rtl/ctrl.sv rtl/synth.tcl rtl/cells.txt
	@mkdir -p build/ctrl
	TMPDIR=/tmp CTRL_LIBERTY=$(LIBERTY) CTRL_CELLS=rtl/cells.txt CTRL_OUT=build/ctrl \
	    yosys -q -l build/ctrl/synth.log -c rtl/synth.tcl

build/ctrl/dievra_ctrl.spice: build/ctrl/dievra_ctrl.json scripts/netlist_ctrl.py
	python3 scripts/netlist_ctrl.py $< $@

build/ctrl/codes.inc: rtl/ctrl.sv scripts/codes_inc.py
	@mkdir -p build/ctrl
	python3 scripts/codes_inc.py $< $@

# ----------------------------------------------------------------------------
# Tests and sign-off, as CI runs them
# ----------------------------------------------------------------------------

test: build
	python3 -m pytest -q tests
	@# Configurations run side by side, so the wired core's long sweeps start
	@# with the rest; each log is printed as its run ends, in file order. The
	@# wired core's two sweeps take two of the cores and the rest take the
	@# others, so that no more simulations run than there are cores. Below 4
	@# cores the wired core takes one and the rest take them all, since the
	@# wired runs end early and a single job would then leave a core idle.
	@status=0; pids=""; cores=$$(nproc); \
	core_jobs=$$(( cores >= 4 ? 2 : 1 )); rest_jobs=$$(( cores >= 4 ? cores - core_jobs : cores )); \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    case $$name in core) jobs=$$core_jobs ;; *) jobs=$$rest_jobs ;; esac; \
	    signoff run -v -j $$jobs $$config > build/signoff_$$name.log 2>&1 & pids="$$pids $$!:$$config"; \
	done; \
	for entry in $$pids; do \
	    wait $${entry%%:*} || status=1; \
	    config=$${entry#*:}; \
	    echo "--- signoff run -v $$config"; \
	    cat build/signoff_$$(basename $$config .toml).log; \
	done; \
	echo "--- signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------
# Recorded sweeps
# ----------------------------------------------------------------------------

loadline: build
	python3 scripts/loadline_sweep.py --config bench/records.toml --bench loadline_search \
	    --record doc/loadline.rst --corners tt ss_hot --edges 2.44G 2.48G --jobs 2

network: build
	python3 scripts/network_record.py --record doc/network.rst --corners tt ss_hot ff_cold

sweep: build
	python3 scripts/record.py --config $(CONFIG) --record doc/sweep.rst \
	    --benches pout_hi pout_lo --corners $(CORNERS) --at 2.40G 2.44G 2.48G

wired: build
	python3 scripts/record.py --config signoff/core.toml --record doc/wired.rst \
	    --benches pout_hi pout_lo --corners $(CORNERS) --at 2.40G 2.44G 2.48G --cores 8 \
	    --netlist wired

sparams: build
	python3 scripts/record.py --config $(CONFIG) --record doc/sparams.rst \
	    --benches sparams --corners $(CORNERS)

model: build
	python3 scripts/model_records.py --record doc/model.rst

plots: build
	python3 scripts/plots.py --config $(CONFIG)

crossings: build
	python3 scripts/record.py --config bench/crossings.toml --record doc/crossings.rst \
	    --benches coil bias predriver ctrl dc sparams --corners $(CROSSINGS) --figures
	python3 scripts/record.py --config bench/crossings.toml --record doc/crossings_pout.rst \
	    --benches pout_hi pout_lo --corners $(CROSSINGS) --at 2.40G 2.48G

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

layout:
	$(or $(PYTHON_EXE),python3) layout/core.py

# Magic's "rc" netlist with nrd=0 nrs=0 on every MOS, so that each terminal
# strip is counted once. wired="" extracts before the wired netlist exists.
pex: layout
	signoff extract -D wired= signoff/core.toml dievra_core
	python3 layout/wired_netlist.py build/extracted/dievra_core.spice $(WIRED)

layout-png: layout
	klayout -zz -rd gds=build/layout/dievra_core.gds -rd png=doc/img/core_layout.png \
	    -r layout/png.py

clean:
	rm -rf build
