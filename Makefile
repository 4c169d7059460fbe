# ------------------------------------------------------------------------------
# Makefile -- build, main frame run and tests of lomar-vga
# ------------------------------------------------------------------------------

CONFIG  := signoff/lomar_vga.toml
PYTHON  ?= python3
FRAME   := build/signoff/frame_typical

.PHONY: all setup rtl netlist frame test signoff pytest clean

all: rtl netlist

# ------------------------------------------------------------------------------
# Python packages the measurement, plots and tests import
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --no-cache-dir -q pytest matplotlib numpy

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------

rtl: build/rtl/lomar_seq_cosim.vvp

build/rtl/lomar_seq_cosim.vvp: rtl/lomar_seq.sv rtl/lomar_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s lomar_seq_cosim -o $@ $^

netlist: netlist/vga_stage.sp

netlist/vga_stage.sp: netlist/vga_stage.py
	$(PYTHON) $<

# ------------------------------------------------------------------------------
# Main job: the frame bench at typical, and its plot
# ------------------------------------------------------------------------------

frame: setup all
	signoff sim $(CONFIG) frame --corner typical --out $(FRAME)
	PYTHONPATH=python $(PYTHON) -m lomar.plot_frame $(FRAME)/spec/frame/typical/frame.txt doc/frame.png

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: setup all pytest signoff

pytest:
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep .
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
