IVERILOG ?= iverilog
FLAGS = -g2012 -Wall
PYTHON ?= /usr/bin/python3

.PHONY: all rtl layout layout_plots plots crossings swsoa psr_sweep psr_curves noise clean test function ret_function flow model trim_ends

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

layout: build/layout/weldo_ea.gds build/layout/weldo_divider.gds build/layout/weldo_pass.gds build/layout/weldo_bias.gds build/extracted/weldo_pass.merged.spice

# magic runs in build/layout and leaves out the resistors' marker layers, which resistor_marks.py adds
build/layout/%.magic.gds: layout/%.tcl layout/primitives.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.magic.log 2>&1 || (tail -20 $*.magic.log; exit 1)
	@test -s $@

.SECONDARY: build/layout/weldo_ea.magic.gds build/layout/weldo_divider.magic.gds build/layout/weldo_pass.magic.gds build/layout/weldo_bias.magic.gds

build/layout/%.gds: build/layout/%.magic.gds layout/resistor_marks.py
	$(PYTHON) layout/resistor_marks.py $< $@

# the whole circuit simulates the pass device's extraction with its parallel fingers merged;
# signoff extract writes Magic's netlist, the same that weldo_pass's own configuration judges
build/extracted/weldo_pass.merged.spice: build/layout/weldo_pass.gds layout/merge_parallel.py
	signoff extract signoff/weldo_pass.toml weldo_pass
	$(PYTHON) layout/merge_parallel.py build/extracted/weldo_pass.spice $@

# pictures of the drawn cells for the datasheet, committed under doc/plots
layout_plots: layout
	@mkdir -p doc/plots
	$(PYTHON) layout/render.py build/layout/weldo_ea.gds doc/plots/weldo_ea_layout.png
	$(PYTHON) layout/render.py build/layout/weldo_divider.gds doc/plots/weldo_divider_layout.png
	$(PYTHON) layout/render.py build/layout/weldo_pass.gds doc/plots/weldo_pass_layout.png
	$(PYTHON) layout/render.py build/layout/weldo_bias.gds doc/plots/weldo_bias_layout.png

# the datasheet's transient plots at tt, committed under doc/plots; too long for CI
plots: all
	$(PYTHON) doc/datasheet_plots.py

# the shortest bench of each block at the crossings of the ranges, recorded in the design notes
crossings: all
	$(PYTHON) benches/crossings.py

# the short-circuit, start-up and status runs with the kit's SWSOA = 1, listed in the design review
swsoa: all
	$(PYTHON) benches/swsoa.py ff_hot

clean:
	rm -rf build

# the sequencer through the kit's OpenROAD flow, judged at slow and fast
flow:
	bash flow/run.sh

# the project's own tests
test: rtl
	$(PYTHON) -m pytest -q -n auto tests

# the main job: the whole circuit with a toggling load at the typical corner
function: all
	signoff sim signoff/weldo.toml function --corner tt

# the retention regulator's main job, with the domain's load toggling at the typical corner
ret_function:
	signoff sim signoff/weldo_ret.toml ret_function --corner tt

# PSR from 10 Hz to 10 MHz at 20 mA, slow and cold; no row uses it, so CI leaves it out
psr_sweep: all
	signoff sim signoff/weldo.toml psr_sweep --corner ss_cold --out build/signoff/psr_sweep

# the datasheet's PSR curves at 1 and 20 mA with 0.47 and 1 uF at every corner, their lowest points
# in doc/psr_curves.rst; 12 AC runs that CI leaves out
psr_curves: all
	$(PYTHON) doc/psr_curves.py

# integrated output noise at 1 and 20 mA and its largest sources
noise: all
	signoff sim signoff/weldo.toml noise --corner tt,ss_cold,ff_hot --out build/signoff/noise
	cat build/signoff/noise/spec/noise/*/post.log

# the regulator model at the typical corner, beside its transistor PSR run; curves in model.json
model: all
	signoff sim signoff/weldo.toml model --corner tt --out build/signoff/model

# the locked stability, PSR, start-up and status rows and the EN start at trim codes -16 and +15, with VREF scaled
# so that VOUT targets 1.20 V in start-up, EN start and status (1.035 at -16, 0.9672 at +15); CI's time
# cannot hold them, so their results are recorded in the design notes. Fails on any row missed.
TRIM_ENDS = build/signoff/trim_ends
CORNERS = tt,ss_cold,ff_hot
trim_ends: all
	signoff sim signoff/weldo.toml loop_gain psr --corner $(CORNERS) --at trim=-16,15 --out $(TRIM_ENDS)/loop
	signoff sim signoff/weldo.toml startup --corner $(CORNERS) --at trim=-16 --at vref_scale=1.035 --at tend=0.2m --out $(TRIM_ENDS)/startup_low
	signoff sim signoff/weldo.toml startup --corner $(CORNERS) --at trim=15 --at vref_scale=0.9672 --at tend=0.2m --out $(TRIM_ENDS)/startup_high
	signoff sim signoff/weldo.toml startup_vddd_absent --corner $(CORNERS) --at trim=15 --out $(TRIM_ENDS)/startup_vddd_absent_high
	signoff sim signoff/weldo.toml en_start --corner $(CORNERS) --at trim=-16 --at vref_scale=1.035 --out $(TRIM_ENDS)/en_start_low
	signoff sim signoff/weldo.toml en_start --corner $(CORNERS) --at trim=15 --at vref_scale=0.9672 --out $(TRIM_ENDS)/en_start_high
	signoff sim signoff/weldo.toml status --corner tt --at trim=-16 --at vref_scale=1.035 --out $(TRIM_ENDS)/status_low
	signoff sim signoff/weldo.toml status --corner tt --at trim=15 --at vref_scale=0.9672 --out $(TRIM_ENDS)/status_high
