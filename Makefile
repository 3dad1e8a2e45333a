# nectar-sample build

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all netlists rtl model layout extract coupling picture plots schematic-check schematic-pictures check tone logic flow crossed crossed-runs clean

all: netlists rtl model

# leaf netlists
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# the switch wrappers carry the switch's own netlist
$(filter-out build/xschem/boot_switch.spice,$(filter build/xschem/boot_%.spice,$(NETLISTS))): xschem/boot_switch.sch xschem/boot_switch.sym

# drawn leaves against the netlists of their label-only drawing
schematic-check: netlists
	python3 -m nectar.schematics $(LEAVES)

# schematic pictures, from xschem's SVG export
schematic-pictures: doc/opamp_schematic.png doc/boot_switch_schematic.png

doc/%_schematic.png: xschem/%.sch xschem/plot.py
	python3 xschem/plot.py $< $@

# phase generator library
rtl: build/phase_gen_cosim.so

# vlnggen names the library after the first .v file and builds in the current folder
build/phase_gen_cosim.so: rtl/phase_gen_cosim.v rtl/phase_gen.sv
	@mkdir -p build
	rm -rf build/phase_gen_cosim_obj_dir $@
	cd build && ngspice vlnggen ../rtl/phase_gen_cosim.v ../rtl/phase_gen.sv > vlnggen.log 2>&1 || (cat vlnggen.log && false)
	@test -s $@ || (cat build/vlnggen.log && false)

# stage model testbench, with the phase generator
MODEL_SOURCES := model/model_bench.sv model/smdac_model.sv rtl/phase_gen.sv

model: build/model/Vmodel_bench

build/model/Vmodel_bench: $(MODEL_SOURCES)
	@mkdir -p build
	rm -rf build/model
	verilator --binary --timing -Wno-fatal --Mdir build/model --top-module model_bench -CFLAGS -O1 $(MODEL_SOURCES) > build/model.log 2>&1 || (cat build/model.log && false)
	@test -x $@ || (cat build/model.log && false)

# core layout, drawn by Magic from its script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/smdac_core.gds build/layout/smdac_core.spice

build/layout/smdac_core.gds: layout/smdac_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/smdac_core.tcl < /dev/null > build/layout/magic.log 2>&1 || true
	@test -s $@ || (grep -B2 -A2 '^Error' build/layout/magic.log; false)

# extracted core, with each device's drawn units merged into one instance
# The kit scales mismatch by mult, not by m, so a merged instance carries both.
extract: build/layout/smdac_core.spice

build/layout/smdac_core.spice: build/layout/smdac_core.gds layout/extract.tcl spice/smdac_core.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1 || true
	@test -s build/layout/smdac_core.ext.spice || (grep -B2 -A2 '^Error' build/layout/extract.log; false)
	sed -E 's/ M=([0-9]+)$$/ m=\1 mult=\1/' build/layout/smdac_core.ext.spice > $@

# coupling from the input plates to the virtual grounds, on the extracted core
coupling: layout
	python3 -m nectar.coupling build/layout/smdac_core.spice

# layout picture, with the klayout module of $(PYTHON_EXE)
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

picture: doc/smdac_core_layout.png

doc/smdac_core_layout.png: build/layout/smdac_core.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $< $@

# datasheet plots from a sign-off run of signoff/smdac.toml
PLOT_RUN ?= build/signoff/smdac

plots: picture
	python3 -m nectar.datasheet $(PLOT_RUN) --out doc

# coherent tone at typical
tone: all
	signoff sim signoff/smdac.toml tone --corner tt
	cp build/signoff/smdac.sim.tone/spec/tone/tt/spectrum.png build/tone_spectrum.png
	@echo "tone: spectrum in build/tone_spectrum.png"

# phase generator testbench with the stage model, and the reset test
logic:
	python3 -m nectar.logic

# phase generator through the OpenROAD flow, timed at the slow and fast corners
flow:
	python3 -m nectar.flow

# crossed corners, outside CI
# Each bench runs at each crossing in its own folder, so a run that fails leaves the others' figures.
CROSSED_CONFIG := crossed/smdac_crossed.toml
CROSSED_JOBS ?= 3

# list the runs only when they are made, so other targets never read the crossings
ifneq ($(filter crossed-runs,$(MAKECMDGOALS)),)
CROSSED_BENCHES := $(shell python3 crossed/generate.py --list benches)
CROSSED_CORNERS := $(shell python3 crossed/generate.py --list corners)
CROSSED_RUNS := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/runs/$(bench).$(corner).log))
endif

crossed: all layout $(CROSSED_CONFIG)
	rm -rf build/crossed
	$(MAKE) --no-print-directory -k -j $(CROSSED_JOBS) crossed-runs
	python3 -m nectar.crossed $(CROSSED_CONFIG) build/crossed/runs --out build/crossed/table.md

crossed-runs: $(CROSSED_RUNS)

crossed/smdac_crossed.toml crossed/smdac_crossed.limits.toml &: crossed/generate.py crossed/crossings.toml signoff/smdac.toml signoff/smdac.limits.toml
	python3 crossed/generate.py

# A failed run does not stop the others. The table marks its figures as missing and fails.
build/crossed/runs/%.log:
	@mkdir -p $(@D)
	@echo "crossed: $(subst ., at ,$*)"
	-signoff sim $(CROSSED_CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) -j 1 --out build/crossed/runs/$* > $@ 2>&1

# tests and sign-off
check: all layout
	@echo "check: pytest"
	python3 -m pytest tests
	@echo "check: coupling from the input plates to the virtual grounds"
	python3 -m nectar.coupling build/layout/smdac_core.spice
	@for config in $(CONFIGS); do \
	    echo "check: signoff run $$config"; \
	    signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done
	@echo "check: open items in signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
