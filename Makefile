# opampfreesar: build what the benches use, run the tests, run the main job.
# `make` builds from source; `make test` is the README's test command's first half.
PYTHON ?= python3
# KLayout's Python (the klayout module, for the layout scripts)
PYTHON_EXE ?= python3
CONFIG := signoff/opampfreesar.toml

all: build/sar_logic.vvp spice/cdac.spice benches/cdac_weights.sp build/gds/bootsw.gds build/gds/comparator.gds

# The SAR logic, compiled for d_cosim (Icarus, through ngspice's ivlng).
build/sar_logic.vvp: rtl/sar_logic.sv rtl/sar_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ -s sar_cosim rtl/sar_logic.sv rtl/sar_cosim.sv

# The CDAC netlist is generated (unit capacitor instances); the generated file is committed.
spice/cdac.spice: spice/gen_cdac.py
	$(PYTHON) spice/gen_cdac.py > $@

benches/cdac_weights.sp: benches/gen_cdac_weights.py
	$(PYTHON) benches/gen_cdac_weights.py > $@

# Layouts: KLayout Python scripts on the kit's PCells (the GDS is built, never committed).
build/gds/bootsw.gds: layout/bootsw.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/bootsw.py $@

build/gds/comparator.gds: layout/comparator.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/comparator.py $@

# The layout plots of the datasheet (generated, committed).
doc/bootsw_layout.png: build/gds/bootsw.gds doc/plot_bootsw_layout.py
	$(PYTHON_EXE) doc/plot_bootsw_layout.py build/gds/bootsw.gds $@

doc/comparator_layout.png: layout/comparator.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/comparator.py build/gds/comparator.gds $@

# Sizing tables from ngspice sweeps on the kit (generated, committed).
tables:
	$(PYTHON) char/sweep.py

# The main job: the seven conversions at typical, printing the codes and the fitted figures.
conv7: all
	signoff sim $(CONFIG) conv7 --corner tt

# Outside CI: 32 DC levels around the major carries (D8..D4) on transistors at tt, each code against
# the model's (benches/model_ramp.toml: four conversion decks and the model's block decks, three
# processes at once, about 20 minutes).
ramp: all
	signoff sim benches/model_ramp.toml ramp --corner tt -j 1 --out build/ramp

# Outside CI: the model's SNDR against input frequency at every corner, from the bench model's own
# block simulations at each corner (one corner at a time, two processes); a table in
# build/spectrum/sndr_vs_fin.md and, where matplotlib is installed, doc/sndr_vs_fin.png. A corner
# whose row fails still gives its table column; a corner whose run failed stops the table.
spectrum: all
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_hot -j 1 --out build/spectrum
	$(PYTHON) benches/model_spectrum.py build/spectrum doc/sndr_vs_fin.png \
	  "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches model signoff || echo '+')" \
	  > build/spectrum/sndr_vs_fin.md
	cat build/spectrum/sndr_vs_fin.md

# Mismatch, outside CI: conv7 at tt over five fixed seeds of the kit's mismatch libraries. No row of
# conv7 has samples, so `--samples 5` gives the bench a row of its own with seeds 1..5 (signoff sim);
# the plain tt run comes with it. Two runs at once, each the conv7 deck beside the model's block decks
# (four simulations); each run's log is printed.
conv7-mismatch: all
	-signoff sim $(CONFIG) conv7 --corner tt --samples 5 -j 2 --out build/conv7-mismatch
	$(PYTHON) benches/conv7_seeds.py build/conv7-mismatch/spec/conv7

# Crossed corners, outside CI: each block's shortest bench at the crossings of process, supply,
# temperature and passives that the specification's ranges allow and the four locked corners leave
# out (crossings/opampfreesar.toml, not under signoff/, so `make check` never runs it). One run a
# bench and crossing, four at once; signoff judges each row, and crossings/table.py collects the
# figures, limits, signoff's statuses and margins into build/crossings/table.md, naming the commit.
CROSS_CONFIG := crossings/opampfreesar.toml
CROSSINGS := x_sf x_fs x_ff_lowv_hot x_ss_highv_cold x_ss_bcs_cold x_ff_wcs_hot
CROSS_BENCHES := comp_delay comp_noise preamp_qin cdac_weights bootsw_stress cdac_settle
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

# The README's test command: the project's own tests, then signoff on each configuration, whole.
check: all
	$(PYTHON) -m pytest -q tests
	set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config; done

.PHONY: all tables conv7 ramp spectrum conv7-mismatch crossings check
