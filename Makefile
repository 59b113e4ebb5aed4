# ============================================================================
# Makefile            Horvel simulation, tests and sign-off
# ============================================================================

VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/horvel.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim test pytest signoff slow runs crossings plots clean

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

signoff: $(VENV)/ready
	signoff run $(CONFIG)

test: pytest signoff

# long checks, results recorded in doc/runs.rst
slow: $(VENV)/ready
	$(PYTHON) -m pytest -q -m slow tests

# datasheet plots from the newest run folders
plots: $(VENV)/ready
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py

# runs outside CI, each logged and kept in its own folder under build/runs, so
# they can run side by side; results go into doc/runs.rst
RUNS := build/runs
SIM  := signoff sim $(CONFIG)

runs: run-passive run-trim-low run-vref-late run-load-drop run-offset run-trim-seeds crossings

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
	HORVEL_VARIANT=offset_plus40 $(SIM) rectifier --corner ss_0C --at vdd=1.9 --out $(RUNS)/offset_plus40 2>&1 | tee $(RUNS)/offset_plus40.log
	HORVEL_VARIANT=offset_minus40 $(SIM) rectifier --corner ss_0C --at vdd=1.9 --out $(RUNS)/offset_minus40 2>&1 | tee $(RUNS)/offset_minus40.log

run-trim-seeds: $(VENV)/ready
	mkdir -p $(RUNS)
	$(SIM) trim_sweep --corner tt --samples 40 -j 8 --out $(RUNS)/trim_sweep_seeds 2>&1 | tee $(RUNS)/trim_sweep_seeds.log

# one comparator's IB cut at a steady VRECT, from a header written here for
# each corner in the form the sign-off writes
KIT := $(PDK_ROOT)/sky130A/libs.tech/combined
BIAS_LOSS_CORNERS := tt ss_0C

.PHONY: run-bias-loss

run-bias-loss:
	mkdir -p $(RUNS)
	for corner in $(BIAS_LOSS_CORNERS); do \
		case $$corner in \
			tt)    fet=tt; res=nom;  cap=nom;  rescap=res_typical__cap_typical; temp=27 ;; \
			ss_0C) fet=ss; res=high; cap=high; rescap=res_high__cap_high; temp=0 ;; \
		esac; \
		folder=$(RUNS)/bias_loss_$$corner; rm -rf $$folder && mkdir -p $$folder; \
		{ echo "* $$corner, 1.8 V, $$temp C"; \
		  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
		  for file in continuous/parameters_fet_$$fet continuous/parameters_res_$$res continuous/parameters_cap_$$cap \
			continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
			continuous/models_resistors continuous/models_capacitors corners/$$fet corners/$$fet/specialized_cells \
			rescap/$$rescap rescap/$${rescap}__lin; do echo ".include $(KIT)/$$file.spice"; done; \
		  echo ".temp $$temp"; echo ".param vdd=1.8 vref=0.6"; } > $$folder/header.spice; \
		( cd $$folder && ngspice -b $(CURDIR)/benches/bias_loss.sp ) 2>&1 | tee $$folder.log; \
		grep -q "^bias_loss = PASS" $$folder.log || exit 1; \
	done

# each block's shortest testbench at the crossings of the specification's ranges
CROSS   := runs/crossings.toml
CORNERS := ss_70C,ff_0C,ff_70C_1v6,ss_lowrc,ff_highrc

crossings: $(VENV)/ready
	mkdir -p $(RUNS)
	signoff sim $(CROSS) comp_delay bias ldo clamp clamp_loop --corner $(CORNERS) --samples 0 -j 2 --out build/signoff/crossings 2>&1 \
		| tee $(RUNS)/crossings.log

clean:
	rm -rf build
