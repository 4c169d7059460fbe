# ------------------------------------------------------------------------------
# Makefile -- build, main frame run and tests of lomar-vga
# ------------------------------------------------------------------------------

CONFIG    := signoff/lomar_vga.toml
VENV      := $(CURDIR)/build/venv
PYTHON    := $(VENV)/bin/python3
INSTALLED := $(VENV)/installed.txt
PACKAGES  := pytest numpy matplotlib pillow
FRAME     := build/frame
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CROSSINGS := $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' crossings/lomar_vga.toml)
BENCHES   := frame offset loops noise supply startup linearity bias

LONG      := longruns/lomar_vga.toml
VERSION    = { git log -1 --format='%h of %cd' --date='format:%Y-%m-%d %H:%M'; \
	       git diff --quiet HEAD -- netlist layout bench rtl flow python signoff || echo 'with uncommitted changes'; } | paste -sd' '

# Every recipe finds the environment's python3 first, and so do the bench
# lines of the sign-off configurations that call a bare python3.
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all setup rtl netlist layout layout-plot frame crossings droop teststep datasheet test signoff pytest clean

all: rtl netlist layout

# ------------------------------------------------------------------------------
# Python environment for the generator, measurements, plots and tests
# ------------------------------------------------------------------------------

setup: $(INSTALLED)

# The environment is made from the first python3 on the caller's PATH. It is
# removed first, so that python3 below cannot resolve to a broken copy of it.
# A distribution's own python3 refuses pip, an environment made from it does not.
$(INSTALLED):
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q $(PACKAGES)
	$(PYTHON) -m pip freeze --disable-pip-version-check > $@.part
	mv $@.part $@

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------

rtl: build/rtl/lomar_seq_cosim.vvp

build/rtl/lomar_seq_cosim.vvp: rtl/lomar_seq.sv rtl/lomar_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s lomar_seq_cosim -o $@ $^

netlist: netlist/vga_stage.sp

netlist/vga_stage.sp: netlist/vga_stage.py | $(INSTALLED)
	$(PYTHON) $<

layout: build/layout/vga_slice.gds

build/layout/vga_slice.gds: layout/vga_slice.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vga_slice.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s $@

# The klayout module lives in the machine's EDA Python, named by PYTHON_EXE
layout-plot: layout
	$(PYTHON_EXE) python/lomar/plot_layout.py build/layout/vga_slice.gds doc/vga_slice.png --width 1000 --height 380

# ------------------------------------------------------------------------------
# Main job: the frame bench at typical, and its plot
# ------------------------------------------------------------------------------
# The plot stays in build/frame. doc/frame.png is written by make datasheet
# alone, from the sign-off run that the datasheet's tables come from.

frame: setup all
	rm -rf $(FRAME)
	mkdir -p $(FRAME)
	$(VERSION) > $(FRAME)/version.txt
	signoff sim $(CONFIG) frame --corner typical --out $(FRAME)/run
	PYTHONPATH=python $(PYTHON) -m lomar.plot_frame $(FRAME)/run/spec/frame/typical/frame.txt $(FRAME)/frame.png \
	  --caption "make frame at typical, made on $$(cat $(FRAME)/version.txt)"

# ------------------------------------------------------------------------------
# Crossing corners, outside CI: each bench once at each crossing
# ------------------------------------------------------------------------------

crossings: $(addprefix crossing-,$(CROSSINGS))
	PYTHONPATH=python $(PYTHON) -m lomar.crossings build/crossings doc/crossings.rst

build/crossings/version.txt: all | $(INSTALLED)
	rm -rf build/crossings
	mkdir -p build/crossings
	{ git log -1 --format='%h of %cd' --date='format:%Y-%m-%d %H:%M'; \
	  git diff --quiet HEAD -- netlist layout bench || echo 'with uncommitted changes to the circuit'; } | paste -sd' ' > $@

crossing-%: build/crossings/version.txt
	for bench in $(BENCHES); do \
	  signoff sim crossings/lomar_vga.toml $$bench --corner $* --samples 0 --out build/crossings/$*/$$bench \
	    > build/crossings/$*.$$bench.log 2>&1 || echo "crossing $*: $$bench did not run"; \
	done

# ------------------------------------------------------------------------------
# Records too long for CI, each beside the model at the same corner
# ------------------------------------------------------------------------------

droop: all $(INSTALLED)
	rm -rf build/droop
	mkdir -p build/droop
	$(VERSION) > build/droop/version.txt
	signoff sim $(LONG) droop --corner fast_hot --out build/droop/droop
	signoff sim $(CONFIG) model --corner fast_hot --out build/droop/model
	PYTHONPATH=python $(PYTHON) -m lomar.droop build/droop/droop/spec/droop/fast_hot/run.log \
	  build/droop/model/spec/model/fast_hot/parameters.json build/droop/version.txt doc/droop.rst

# ------------------------------------------------------------------------------
# Datasheet from the last sign-off runs (make signoff first)
# ------------------------------------------------------------------------------

datasheet: $(INSTALLED)
	PYTHONPATH=python $(PYTHON) -m lomar.datasheet --runs build/signoff --doc doc --readme README.md

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: setup all pytest signoff

pytest: $(INSTALLED)
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

signoff: all $(INSTALLED)
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . || echo "none"
	mkdir -p build/signoff
	$(VERSION) > build/signoff/version.txt
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
