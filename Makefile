# ============================================================================
# Makefile            Horvel simulation, tests and sign-off
# ============================================================================

VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/horvel.toml
CONFIGS := signoff/horvel.toml signoff/rect_core.toml
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim test pytest signoff layout slow runs crossings plots clean run-bias-loss run-rectifier-seeds \
	run-model-sweeps run-model-vrect run-model-load run-model-offset run-model-delay

all: test

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole macro at typical
sim: $(VENV)/ready
	signoff sim $(CONFIG) chain --corner tt

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q -m "not slow" tests

# drawn rectifier core, from the Magic script in a clean folder, and the
# schematic that LVS compares it with: the blocks without their estimated
# wire capacitors
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rect_core.tcl > rect_core.log 2>&1 \
		|| { tail -n 40 rect_core.log; exit 1; }
	@test -s build/layout/rect_core.gds || { tail -n 40 build/layout/rect_core.log; echo "layout: no GDS written" >&2; exit 1; }
	@grep "^DRC_COUNT" build/layout/rect_core.log
	mkdir -p build/layout/lvs
	for block in rect_core comp trim_dac; do \
		grep -v -E '^(Cw_|CWIRE)' spice/$$block.spice > build/layout/lvs/$$block.spice; done

# every configuration, each run to its end so the log shows all verdicts
signoff: $(VENV)/ready layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

# long checks, results recorded in doc/runs.rst
slow: $(VENV)/ready
	$(PYTHON) -m pytest -q -m slow tests

# datasheet plots from the newest run folders under PLOT_RUNS
PLOT_RUNS ?= build

plots: $(VENV)/ready
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py --runs $(PLOT_RUNS) $(PLOTS)

# runs outside CI, each logged and kept in its own folder under build/runs, so
# they can run side by side; results go into doc/runs.rst
RUNS := build/runs
SIM  := signoff sim $(CONFIG)

runs: run-passive run-trim-low run-vref-late run-load-drop run-offset run-trim-seeds run-rectifier-seeds run-bias-loss crossings \
	run-model-sweeps

# a copy of the project whose comparators have no bias, run from empty storage
PASSIVE := build/passive
run-passive: $(VENV)/ready
	mkdir -p $(RUNS)
	rm -rf $(PASSIVE) && mkdir -p $(PASSIVE)
	git ls-files | tar cf - -T - | tar xf - -C $(PASSIVE)
	cd $(PASSIVE) && patch -p1 -i tests/cases/comparators_passive.patch
	cd $(PASSIVE) && HORVEL_VARIANT=passive $(SIM) chain --corner ss_0C --samples 0 --out $(CURDIR)/$(RUNS)/passive_ss_0C 2>&1 \
		| tee $(CURDIR)/$(RUNS)/passive_ss_0C.log

run-trim-low: $(VENV)/ready
	mkdir -p $(RUNS)
	HORVEL_VARIANT=trim_low $(SIM) chain --corner ss_0C --out $(RUNS)/trim_low_ss_0C 2>&1 | tee $(RUNS)/trim_low_ss_0C.log
	HORVEL_VARIANT=trim_low $(SIM) chain --corner ff_70C --out $(RUNS)/trim_low_ff_70C 2>&1 | tee $(RUNS)/trim_low_ff_70C.log

run-vref-late: $(VENV)/ready
	mkdir -p $(RUNS)
	HORVEL_VARIANT=vref_late $(SIM) chain --corner tt --out $(RUNS)/vref_late_tt 2>&1 | tee $(RUNS)/vref_late_tt.log

run-load-drop: $(VENV)/ready
	mkdir -p $(RUNS)
	HORVEL_VARIANT=load_drop $(SIM) chain --corner ff_70C --out $(RUNS)/load_drop_ff_70C 2>&1 | tee $(RUNS)/load_drop_ff_70C.log

run-offset: $(VENV)/ready
	mkdir -p $(RUNS)
	HORVEL_VARIANT=offset_plus40 $(SIM) rectifier --corner ss_0C --at vdd=1.9 --samples 5 -j 6 --out $(RUNS)/offset_plus40 2>&1 | tee $(RUNS)/offset_plus40.log
	HORVEL_VARIANT=offset_minus40 $(SIM) rectifier --corner ss_0C --at vdd=1.9 --samples 5 -j 6 --out $(RUNS)/offset_minus40 2>&1 | tee $(RUNS)/offset_minus40.log

run-trim-seeds: $(VENV)/ready
	mkdir -p $(RUNS)
	$(SIM) trim_sweep --corner tt --samples 40 -j 8 --out $(RUNS)/trim_sweep_seeds 2>&1 | tee $(RUNS)/trim_sweep_seeds.log

# one comparator's IB cut at a steady VRECT, at tt and ss_0C
OUTSIDE := runs/outside.toml

run-bias-loss: $(VENV)/ready
	mkdir -p $(RUNS)
	signoff sim $(OUTSIDE) bias_loss --corner tt,ss_0C --samples 0 -j 2 --out $(RUNS)/bias_loss 2>&1 | tee $(RUNS)/bias_loss.log

# the rectifier with five seeds at the slow and fast corners, 1.9 V
run-rectifier-seeds: $(VENV)/ready
	mkdir -p $(RUNS)
	$(SIM) rectifier --corner ss_0C,ff_70C --at vdd=1.9 --samples 5 -j 5 --out $(RUNS)/rectifier_seeds 2>&1 \
		| tee $(RUNS)/rectifier_seeds.log

# model sweeps at tt from the block runs of the model testbench at 1.6 V, each
# compared with the transistors at two points; results in model_*.txt
MODEL      := $(SIM) model --corner tt --samples 0
MODEL_BASE := $(RUNS)/model/spec/model/tt_vdd_1.6/model.json
SWEEP      := $(PYTHON) -m horvel.model $(MODEL_BASE)

run-model-sweeps: run-model-vrect run-model-load run-model-offset run-model-delay

$(MODEL_BASE): $(VENV)/ready
	mkdir -p $(RUNS)
	$(MODEL) --at vdd=1.6,1.9 --out $(RUNS)/model 2>&1 | tee $(RUNS)/model.log

run-model-vrect: $(MODEL_BASE)
	$(SWEEP) vrect --against $(RUNS)/model/spec/model/tt_vdd_1.9/model.json | tee $(RUNS)/model_vrect.txt

run-model-load: $(MODEL_BASE)
	HORVEL_VARIANT=model_load10 $(MODEL) --at vdd=1.6 --out $(RUNS)/model_load10 2>&1 | tee $(RUNS)/model_load10.log
	$(SWEEP) load --against $(RUNS)/model_load10/spec/model/tt_vdd_1.6/model.json | tee $(RUNS)/model_load.txt

run-model-offset: $(MODEL_BASE)
	HORVEL_VARIANT=model_offset_plus10 $(MODEL) --at vdd=1.6 --out $(RUNS)/model_plus10 2>&1 | tee $(RUNS)/model_plus10.log
	HORVEL_VARIANT=model_offset_minus10 $(MODEL) --at vdd=1.6 --out $(RUNS)/model_minus10 2>&1 | tee $(RUNS)/model_minus10.log
	$(SWEEP) offset --against $(RUNS)/model_plus10/spec/model/tt_vdd_1.6/model.json \
		--against $(RUNS)/model_minus10/spec/model/tt_vdd_1.6/model.json | tee $(RUNS)/model_offset.txt

# a copy whose comparators turn off several ns later
SLOW := build/slow_driver
run-model-delay: $(MODEL_BASE)
	rm -rf $(SLOW) && mkdir -p $(SLOW)
	git ls-files | tar cf - -T - | tar xf - -C $(SLOW)
	cd $(SLOW) && patch -p1 -i tests/cases/comparator_slow_driver.patch
	cd $(SLOW) && $(MODEL) --at vdd=1.6 --out $(CURDIR)/$(RUNS)/model_slow 2>&1 | tee $(CURDIR)/$(RUNS)/model_slow.log
	$(SWEEP) delay --against $(RUNS)/model_slow/spec/model/tt_vdd_1.6/model.json | tee $(RUNS)/model_delay.txt

# each block's shortest testbench at the crossings of the specification's ranges
CROSS   := runs/crossings.toml
CORNERS := ss_70C,ff_0C,ff_70C_1v6,ss_lowrc,ff_highrc

crossings: $(VENV)/ready
	mkdir -p $(RUNS)
	signoff sim $(CROSS) comp_delay bias ldo clamp clamp_loop --corner $(CORNERS) --samples 0 -j 2 --out build/signoff/crossings 2>&1 \
		| tee $(RUNS)/crossings.log

clean:
	rm -rf build
