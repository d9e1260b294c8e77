# opampfreesar: build what the benches use, run the tests, run the main job.
PYTHON ?= python3
# KLayout's Python (the klayout module, for the layout scripts)
PYTHON_EXE ?= python3
CONFIG := signoff/opampfreesar.toml

all: build/sar_logic.vvp spice/cdac.spice benches/cdac_weights.sp build/gds/bootsw.gds build/gds/comparator.gds

# SAR logic for d_cosim (Icarus)
build/sar_logic.vvp: rtl/sar_logic.sv rtl/sar_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ -s sar_cosim rtl/sar_logic.sv rtl/sar_cosim.sv

# generated netlists (committed)
spice/cdac.spice: spice/gen_cdac.py
	$(PYTHON) spice/gen_cdac.py > $@

benches/cdac_weights.sp: benches/gen_cdac_weights.py
	$(PYTHON) benches/gen_cdac_weights.py > $@

# layouts (GDS never committed)
build/gds/bootsw.gds: layout/bootsw.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/bootsw.py $@

build/gds/comparator.gds: layout/comparator.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/comparator.py $@

# layout plots (committed)
doc/bootsw_layout.png: build/gds/bootsw.gds doc/plot_bootsw_layout.py
	$(PYTHON_EXE) doc/plot_bootsw_layout.py build/gds/bootsw.gds $@

doc/comparator_layout.png: layout/comparator.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/comparator.py build/gds/comparator.gds $@

# timing diagram of one conversion (committed; needs matplotlib)
doc/timing.png: doc/plot_timing.py rtl/sar_logic.sv rtl/sar_cosim.sv tests/logic/tb_sar_logic.sv
	$(PYTHON) doc/plot_timing.py $@

# datasheet table from CI's run folders (`make check` leaves them)
# The comparator's own configuration repeats comp_delay's decision time; bootsw's runs cdac_settle
# with the switch alone extracted.
datasheet:
	$(PYTHON) doc/datasheet_table.py build/signoff/opampfreesar --command "make check" \
	  --also build/signoff/bootsw signoff/bootsw.toml

# model plots (committed; needs matplotlib): doc/model_fft.png, doc/model_inl_dnl.png
# MODEL_RUN: a model run at every corner (make spectrum's, or CI's build/signoff/opampfreesar)
MODEL_RUN ?= build/spectrum
MODEL_COMMIT ?= $(shell git rev-parse --short HEAD)
MODEL_RUN_TEXT ?= make spectrum
plots:
	$(PYTHON) doc/plot_model.py $(MODEL_RUN) $(MODEL_COMMIT) --run "$(MODEL_RUN_TEXT)"

# sizing tables (committed)
tables:
	$(PYTHON) char/sweep.py

# main job: seven conversions at tt
conv7: all
	signoff sim $(CONFIG) conv7 --corner tt

# ramp, outside CI: 32 levels at the major carries, transistors against the model
# benches/model_ramp.toml: four conversion decks and the model's block decks, three at once.
ramp: all
	signoff sim benches/model_ramp.toml ramp --corner tt -j 1 --out build/ramp

# spectrum, outside CI: the model's SNDR against input frequency at every corner
# Table in build/spectrum/sndr_vs_fin.md; doc/sndr_vs_fin.png where matplotlib is installed.
spectrum: all
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_hot -j 1 --out build/spectrum
	$(PYTHON) benches/model_spectrum.py build/spectrum doc/sndr_vs_fin.png \
	  "make spectrum, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches model signoff || echo '+')" \
	  > build/spectrum/sndr_vs_fin.md
	cat build/spectrum/sndr_vs_fin.md

# mismatch, outside CI: conv7 at tt, seeds 1..5
# No row of conv7 has samples: `--samples 5` gives it one; the plain tt run comes with it.
conv7-mismatch: all
	-signoff sim $(CONFIG) conv7 --corner tt --samples 5 -j 2 --out build/conv7-mismatch
	$(PYTHON) benches/conv7_seeds.py build/conv7-mismatch/spec/conv7

# crossed corners, outside CI
# crossings/opampfreesar.toml is not under signoff/, so `make check` never runs it.
CROSS_CONFIG := crossings/opampfreesar.toml
CROSSINGS := x_sf x_fs x_ff_lowv_hot x_ss_highv_cold x_ss_bcs_cold x_ff_wcs_hot
CROSS_BENCHES := comp_delay comp_noise preamp_qin cdac_weights bootsw_stress cdac_settle eq_leak eq_residue
CROSS_RUNS := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSSINGS),build/crossings/$(b)/$(c).log))

crossings: all
	rm -rf build/crossings
	$(MAKE) -j 4 $(CROSS_RUNS)
	$(PYTHON) crossings/table.py $(CROSS_CONFIG) build/crossings \
	  "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches signoff crossings || echo ' with uncommitted changes')" \
	  > build/crossings/table.md; status=$$?; cat build/crossings/table.md; exit $$status

# one crossed run; a missed row does not stop the others (the table reports it)
build/crossings/%.log:
	mkdir -p $(dir $@)
	-signoff sim $(CROSS_CONFIG) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) --samples 0 -j 1 \
	  --out build/crossings/$* > $@ 2>&1

# Logic flow by hand (as the bench logic_flow; ORFS on two cores)
flow:
	flow/logic_flow.sh

# Routed logic's picture (generated, committed; after make flow)
doc/sar_logic_layout.png: doc/plot_logic_layout.py
	$(PYTHON_EXE) doc/plot_logic_layout.py build/logic_flow/orfs/results/ihp-sg13g2/sar_logic/base/6_final.gds $@

# Input capacitance behind flow/sar_logic.sdc's loads
flow-loads:
	mkdir -p build/flow-loads
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/flow-loads/
	cd build/flow-loads && PDK=ihp-sg13g2 ngspice -b ../../flow/inv_cin.sp | grep '^cin_'

# README's test command: the project's tests, then `signoff run` on each configuration in signoff/,
# one configuration after the other, each with CHECK_JOBS simulations at once: the cores that this
# process may use (nproc follows taskset). Every bench is one simulation at a time (MODEL_JOBS=1:
# conv7 and model run their block decks one after the other), so no more simulations run at once
# than there are cores, and each bench's `minutes` holds its CPU time (doc/design_notes.md).
CHECK_JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
check: all
	$(PYTHON) -m pytest -q tests
	rm -rf build/check && mkdir -p build/check
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run -j $(CHECK_JOBS) $$config (log in build/check/$$name.log)"; \
	  MODEL_JOBS=1 signoff run -j $(CHECK_JOBS) $$config > build/check/$$name.log 2>&1; rc=$$?; \
	  cat build/check/$$name.log; \
	  [ $$rc = 0 ] || { echo "signoff run $$config exited $$rc" >&2; status=1; }; \
	done; \
	exit $$status

.PHONY: all tables datasheet plots conv7 ramp spectrum conv7-mismatch crossings check flow flow-loads

# comparator offset over 200 fixed-seed mismatch samples, outside CI (comparator extracted, tt):
# sigma, its 95 % interval (chi-square) and a normality test (Anderson-Darling), from each sample's log.
# About 34 s of CPU a sample (13 transients): 28 minutes at -j 4, about 57 minutes at -j 2.
OFFSET_JOBS ?= 3
offset-200: all
	-signoff sim $(CONFIG) comp_offset --samples 200 -j $(OFFSET_JOBS) --out build/offset-200
	$(PYTHON) benches/offset_stats.py build/offset-200/spec/comp_offset 200

.PHONY: offset-200
