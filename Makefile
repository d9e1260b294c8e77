# opampfreesar: build what the benches use, run the tests, run the main job.
# `make` builds from source; `make test` is the README's test command's first half.
PYTHON ?= python3
# KLayout's Python (the klayout module, for the layout scripts)
PYTHON_EXE ?= python3
CONFIG := signoff/opampfreesar.toml

all: build/sar_logic.vvp spice/cdac.spice benches/cdac_weights.sp build/gds/comparator.gds

# The SAR logic, compiled for d_cosim (Icarus, through ngspice's ivlng).
build/sar_logic.vvp: rtl/sar_logic.sv rtl/sar_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ -s sar_cosim rtl/sar_logic.sv rtl/sar_cosim.sv

# The CDAC netlist is generated (unit capacitor instances); the generated file is committed.
spice/cdac.spice: spice/gen_cdac.py
	$(PYTHON) spice/gen_cdac.py > $@

benches/cdac_weights.sp: benches/gen_cdac_weights.py
	$(PYTHON) benches/gen_cdac_weights.py > $@

# The comparator's layout, from the kit's PCells (the GDS is built, never committed).
build/gds/comparator.gds: layout/comparator.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/comparator.py $@

# The layout plot of the datasheet (generated, committed).
doc/comparator_layout.png: layout/comparator.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/comparator.py build/gds/comparator.gds $@

# Sizing tables from ngspice sweeps on the kit (generated, committed).
tables:
	$(PYTHON) char/sweep.py

# The main job: the seven conversions at typical, printing the codes and the fitted figures.
conv7: all
	signoff sim $(CONFIG) conv7 --corner tt

# The README's test command: the project's own tests, then signoff on each configuration, whole.
check: all
	$(PYTHON) -m pytest -q tests
	set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config; done

.PHONY: all tables conv7 check
