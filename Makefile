IVERILOG ?= iverilog
FLAGS = -g2012 -Wall

.PHONY: all rtl layout clean test function

all: rtl layout

rtl: build/weldo_seq.vvp build/weldo_seq_cosim.vvp

build/weldo_seq.vvp: rtl/weldo_seq.sv
	@mkdir -p build
	$(IVERILOG) $(FLAGS) -s weldo_seq -o $@ $^

# the image that ngspice loads through d_cosim
build/weldo_seq_cosim.vvp: rtl/weldo_seq_cosim.sv rtl/weldo_seq.sv
	@mkdir -p build
	$(IVERILOG) $(FLAGS) -s weldo_seq_cosim -o $@ $^

MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/weldo_divider.gds

# magic runs in build/layout, where it also leaves the EXTBlock cell it writes
build/layout/weldo_divider.gds: layout/weldo_divider.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > weldo_divider.log 2>&1 || (tail -20 weldo_divider.log; exit 1)
	@test -s $@

clean:
	rm -rf build

PYTHON ?= /usr/bin/python3

# the project's own tests
test: rtl
	$(PYTHON) -m pytest -q tests

# the main job: the whole circuit with a toggling load at the typical corner
function: rtl
	signoff sim signoff/weldo.toml function --corner tt
