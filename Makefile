IVERILOG ?= iverilog
FLAGS = -g2012 -Wall

.PHONY: all rtl clean test function psr_sweep noise

all: rtl

rtl: build/weldo_seq.vvp build/weldo_seq_cosim.vvp

build/weldo_seq.vvp: rtl/weldo_seq.sv
	@mkdir -p build
	$(IVERILOG) $(FLAGS) -s weldo_seq -o $@ $^

# the image that ngspice loads through d_cosim
build/weldo_seq_cosim.vvp: rtl/weldo_seq_cosim.sv rtl/weldo_seq.sv
	@mkdir -p build
	$(IVERILOG) $(FLAGS) -s weldo_seq_cosim -o $@ $^

clean:
	rm -rf build

PYTHON ?= /usr/bin/python3

# the project's own tests
test: rtl
	$(PYTHON) -m pytest -q tests

# the main job: the whole circuit with a toggling load at the typical corner
function: rtl
	signoff sim signoff/weldo.toml function --corner tt

# PSR from 10 Hz to 10 MHz at 20 mA, slow and cold; no row uses it, so CI leaves it out
psr_sweep:
	signoff sim signoff/weldo.toml psr_sweep --corner ss_cold --out build/signoff/psr_sweep

# integrated output noise at 1 and 20 mA and its largest sources
noise:
	signoff sim signoff/weldo.toml noise --corner tt --out build/signoff/noise
	cat build/signoff/noise/spec/noise/tt/post.log
