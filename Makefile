PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := moret_ota moret_capbank moret_dac moret_quantizer moret_summer moret_clock moret_bias moret_reset
NETLISTS := $(CELLS:%=build/xschem/%.spice)
VENV := build/venv/ready
PYTHON := $(CURDIR)/build/venv/bin/python3
# signoff starts the command benches with the python3 first on PATH
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
PYEXE ?= $(PYTHON_EXE)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(wildcard layout/*.tcl)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv netlists layout model test signoff modulator crossed testtone tracking sndr-study trim-study plots clean

all: netlists layout

netlists: $(NETLISTS)

venv: $(VENV)

# the system's python with its packages; what it lacks comes from PyPI, by the name it is published under
$(VENV):
	/usr/bin/python3 -m venv --system-site-packages build/venv
	@for pair in numpy:numpy matplotlib:matplotlib pytest:pytest PIL:Pillow; do \
	  $(PYTHON) -c "import $${pair%%:*}" 2>/dev/null || $(PYTHON) -m pip install -q "$${pair#*:}" || exit 1; done
	@touch $@

layout: build/extracted/moret_front_merged.spice

# xschem needs a writable HOME with a .xschem folder; undo in memory lets several run at once
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; cat build/xschem/$*.log; exit 1; }

# the drawn first integrator; Magic writes its cells into the working folder, so it runs in build/layout
build/layout/moret_front.gds: $(LAYOUT)
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/moret_front.tcl </dev/null >moret_front.log 2>&1
	@grep -q "^Error\|^error" build/layout/moret_front.log && { cat build/layout/moret_front.log; rm -f $@; exit 1; } || true
	@test -s $@ || { echo "magic wrote no layout"; cat build/layout/moret_front.log; exit 1; }

# Magic's extraction has a device for every finger, which slows every run that holds moret_front about
# five times; the simulated netlist takes each set of parallel fingers as one device, as the schematic has it
build/extracted/moret_front_merged.spice: build/layout/moret_front.gds $(NETLISTS) spice/moret_front.spice moret/extraction.py | $(VENV)
	signoff extract layout/extract.toml moret_front
	$(PYTHON) -m moret.extraction build/extracted/moret_front.spice $@

model: build/model/moret_model

# Verilator's own make runs in build/model/obj, so the binary is named by its full path
build/model/moret_model: model/moret_model.sv
	@mkdir -p build/model
	verilator --binary -O3 --build-jobs 1 -CFLAGS -O2 --Mdir build/model/obj -o $(CURDIR)/$@ $< >build/model/build.log 2>&1 \
	  || { cat build/model/build.log; exit 1; }

doc/moret_front_layout.png: build/layout/moret_front.gds layout/plot.py
	$(PYEXE) layout/plot.py $< $@

# the configurations run side by side, each into its own log, which is printed when both are done
test: netlists layout model | $(VENV)
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  ( signoff run $$config >build/$$name.run.log 2>&1; echo $$? >build/$$name.run.status ) & done; wait
	@status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); cat build/$$name.run.log; \
	  [ "$$(cat build/$$name.run.status)" = 0 ] || status=1; done; exit $$status

# the sine bench at tt through signoff, with the extracted front, as CI runs it
modulator: netlists layout | $(VENV)
	$(PYTHON) -m moret.modulator --out build/modulator

# the test tone read through the whole modulator, 1024 cycles at tt, outside CI
testtone: netlists
	signoff sim signoff/moret.toml testtone --corner tt

# the test tone read on transistors at the picked code and four codes to each side, beside the model, outside
# CI; writes build/tracking/table.md
tracking: netlists layout model | $(VENV)
	$(PYTHON) -m moret.tracking --out build/tracking

# the peak SNDR of each corner's die from the CI run, as built and with the changes that could lift it, outside
# CI; writes build/sndr_study/table.md
sndr-study: model | $(VENV)
	$(PYTHON) -m moret.sndr_study build/signoff/moret/spec/sndr/* --out build/sndr_study

# the picked code against the tester's tone level, DC level and tone frequency, on the model of each die of the
# last whole run's trim bench, outside CI; writes build/trim_study/table.md
trim-study: model | $(VENV)
	$(PYTHON) -m moret.trim_study build/signoff/moret/spec/trim/* --jobs 4 --out build/trim_study

# each block's bench at the crossed corners, outside CI; writes build/crossed/table.md
crossed: netlists | $(VENV)
	$(PYTHON) -m moret.crossed --out build/crossed

# the datasheet's plots from the last whole run's spec folder
plots: | $(VENV)
	$(PYTHON) -m moret.plots datasheet build/signoff/moret/spec --out doc

clean:
	rm -rf build
