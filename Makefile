# Carotor: simulation, measurement tests and sign-off
SIGNOFF ?= signoff
PYTHON ?= python3
CORNERS := tt ss_hot ss_cold ff_cold sf_cold ff_hot
SP_BENCHES := sp_fwd_p1 sp_fwd_p2 sp_fwd_p3 sp_rev_p1 sp_rev_p2 sp_rev_p3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCKS := benches/blocks/blocks.toml
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/layout/sc_core.gds
COSIM := build/rtl/ctrl.so
PEX := build/layout/sc_core_pex.spice

.PHONY: setup test measure signoff sparam $(SP_BENCHES) ron layer_cap blocks gap_sigma cputime gds pex cosim plots

test: measure signoff

# Python packages of the post scripts and their tests
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

measure: setup
	$(PYTHON) -m pytest -q tests

# drawn core, and its netlist with the fingers of each switch merged
gds: $(GDS)
pex: $(PEX)

$(GDS): layout/sc_core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT_PYTHON) layout/sc_core.py $@

# signoff extract hands back the project's netlist once the configuration names one, so Magic's
# own extraction is asked for through a copy of the configuration without it
$(PEX): $(GDS) circuit/sc_core.sp layout/pex.py signoff/sc_core.toml
	sed -e '/^extracted *=/d' -e '/^\[\[fault\]\]/,$$d' signoff/sc_core.toml > build/layout/magic.toml
	$(SIGNOFF) extract build/layout/magic.toml sc_core
	$(PYTHON) layout/pex.py build/extracted/sc_core.spice $@

# control logic for the circuit's benches, compiled by Verilator through ngspice's vlnggen
# vlnggen takes the ports in the order of Verilator's class, so that order is checked against ctrl's.
cosim: $(COSIM)

$(COSIM): rtl/ctrl.sv
	rm -rf build/rtl/cosim && mkdir -p build/rtl/cosim
	cp rtl/ctrl.sv build/rtl/cosim/ctrl.v
	cd build/rtl/cosim && ngspice vlnggen ctrl.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_0-9]*\),.*/\1/p' build/rtl/cosim/ctrl_obj_dir/inputs.h | tr '\n' ' ')" = "ph0 en dir " \
	  || { echo "cosim: ctrl's inputs are not in the order ph0 en dir"; exit 1; }
	test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_0-9]*\),.*/\1/p' build/rtl/cosim/ctrl_obj_dir/outputs.h | tr '\n' ' ')" = "run dir_sel " \
	  || { echo "cosim: ctrl's outputs are not in the order run dir_sel"; exit 1; }
	cp build/rtl/cosim/ctrl.so $@

# every configuration in signoff/, whole
signoff: setup $(PEX) $(COSIM)
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# typical S-parameters of all six sp benches, then the table
sparam: $(SP_BENCHES)
	@head -n 2 build/signoff/carotor.sim.sp_fwd_p1/spec/table.md
	@for bench in $(SP_BENCHES); do tail -n +3 build/signoff/carotor.sim.$$bench/spec/table.md; done

$(SP_BENCHES): setup $(PEX) $(COSIM)
	@mkdir -p build && $(SIGNOFF) sim signoff/carotor.toml $@ --corner tt > build/$@.tt.txt 2>&1 || { cat build/$@.tt.txt; exit 1; }

# switch on-resistance at every corner
ron:
	@for corner in $(CORNERS); do $(SIGNOFF) sim $(BLOCKS) ron --corner $$corner | head -n 1; done

# each layer node's whole capacitance at tt, schematic then extracted
layer_cap: $(PEX)
	@$(SIGNOFF) sim $(BLOCKS) layer_cap --corner tt --out build/layer_cap/schematic | head -n 1
	@$(SIGNOFF) sim signoff/sc_core.toml layer_cap --corner tt --out build/layer_cap/extracted | head -n 1

# every block testbench at tt
blocks:
	@for bench in clkbuf_tb johnson_tb nonoverlap_tb swdrv_tb; do $(SIGNOFF) sim $(BLOCKS) $$bench --corner tt | head -n 1; done

# the slot gap's sigma over 32 mismatch samples of the pulse generator's testbench (the counter, the
# generator and 24 loaded drivers) at tt and ss_cold, on seed 6101, not sign-off's draws
GAP_SIGMA_DIR := build/gap_sigma
# A row that misses does not stop it; a sample that gave no figures does, in gap_sigma.py.
gap_sigma:
	@mkdir -p build
	-$(SIGNOFF) sim $(BLOCKS) nonoverlap_tb --corner tt,ss_cold --samples 32 --seed 6101 --out $(GAP_SIGMA_DIR) > $(GAP_SIGMA_DIR).txt 2>&1
	@cat $(GAP_SIGMA_DIR).txt
	@for corner in tt ss_cold; do echo "== $$corner"; $(PYTHON) benches/gap_sigma.py $(GAP_SIGMA_DIR) $$corner || exit 1; done

# datasheet plots from the last sign-off run, with the model also run at ss_hot
plots: setup $(PEX) $(COSIM)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r doc/requirements.txt
	test -f build/signoff/carotor/spec/model/tt/model_sparameters.csv || { echo "plots: run make signoff first"; exit 1; }
	$(SIGNOFF) sim signoff/carotor.toml model --corner ss_hot --out build/plots/model_ss_hot > build/plots_model_ss_hot.txt
	$(PYTHON) doc/plots.py build/signoff/carotor doc build/signoff/carotor/spec/model/tt build/plots/model_ss_hot/spec/model/ss_hot

# model over layer capacitance and bond-wire inductance at tt, ss_cold and ff_hot, from a model bench
# run at each corner; outside CI, since the three runs take about 10 CPU-minutes
MODEL_SWEEP_DIR ?= build/model_sweep

.PHONY: model_sweep
model_sweep: setup $(PEX) $(COSIM)
	@mkdir -p $(MODEL_SWEEP_DIR)
	@for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/carotor.toml model --corner $$corner --out $(MODEL_SWEEP_DIR)/$$corner > $(MODEL_SWEEP_DIR)/$$corner.txt 2>&1 \
	    || { cat $(MODEL_SWEEP_DIR)/$$corner.txt; exit 1; }; \
	done
	$(PYTHON) model/sweep.py $(MODEL_SWEEP_DIR)/tt/spec/model/tt $(MODEL_SWEEP_DIR)/ss_cold/spec/model/ss_cold \
	  $(MODEL_SWEEP_DIR)/ff_hot/spec/model/ff_hot \
	  --csv $(MODEL_SWEEP_DIR)/model_sweep.csv > $(MODEL_SWEEP_DIR)/model_sweep.txt
	@cat $(MODEL_SWEEP_DIR)/model_sweep.txt

# CPU minutes of every run of the last sign-off or sim runs
cputime:
	@$(PYTHON) benches/cpu_table.py build/signoff

# rotation control logic: RTL checks, Icarus testbench, OpenROAD flow
.PHONY: rtl logic flow

rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/ctrl.vvp rtl/ctrl.sv
	yosys -q -l build/rtl/yosys.log -p 'read_slang --top ctrl rtl/ctrl.sv; synth -top ctrl; check -assert'

logic: rtl
	SIGNOFF_DIR=build/logic sh tests/ctrl/run.sh

flow: rtl
	SIGNOFF_DIR=build/flow sh flow/run.sh
