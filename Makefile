# ------------------------------------------------------------------------------
# Makefile -- build, main frame run and tests of lomar-vga
# ------------------------------------------------------------------------------

CONFIG  := signoff/lomar_vga.toml
PYTHON  ?= python3
RUNS    := build/signoff/lomar_vga/spec

.PHONY: all rtl netlist frame test signoff pytest clean

all: rtl netlist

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

frame: all
	signoff sim $(CONFIG) frame --corner typical
	PYTHONPATH=python $(PYTHON) -m lomar.plot_frame $(RUNS)/frame/typical/frame.txt doc/frame.png

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: all pytest signoff

pytest:
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

signoff:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
