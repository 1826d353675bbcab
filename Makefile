IVERILOG ?= iverilog
FLAGS = -g2012 -Wall

.PHONY: all rtl clean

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
