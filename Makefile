# westfold-sar build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := tgate cdac comparator delay_gen
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/adc.toml

.PHONY: all netlists logic layout picture deps typical spectrum test signoff crossings clean
all: netlists logic layout

netlists: $(NETLISTS) build/xschem/delay_gen_subckt.spice

logic: build/logic/sar_logic.spice

layout: build/layout/comparator.gds

# Install the Python packages that the benches and tests import
deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# Convert a sine at the typical corner and print the codes and figures
typical: all deps
	signoff sim $(CONFIG) convert --corner typical

# Convert 64 samples of a sine at the typical corner, outside CI, and print and plot their spectrum
# SPECTRUM_OPTIONS shortens the record for a trial (for example --conversions 16 --parts 4 --cycles 5),
# and SPECTRUM_OUT moves the run folder, which holds spectrum.png.
SPECTRUM_OPTIONS ?=
SPECTRUM_OUT ?= build/signoff/adc.sim.spectrum

spectrum: all deps
	SPECTRUM_OPTIONS='$(SPECTRUM_OPTIONS)' signoff sim $(CONFIG) spectrum --corner typical --out $(SPECTRUM_OUT)
	cat $(SPECTRUM_OUT)/spec/spectrum/typical/command.log

# Run the measurement, model and logic tests
test: all deps
	python3 -m pytest -q tests
	bash tests/logic/run_logic.sh

# Run the whole sign-off
signoff: all
	signoff run $(CONFIG)

# Run the block benches at the crossing corners, outside CI
crossings: all
	bash benches/crossings/run.sh

# Netlist one leaf schematic
# xschem needs a ~/.xschem folder and in-memory undo when several run at once.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

clean:
	rm -rf build

# The delay generator as a plain subcircuit, for benches that take it as a model file
build/xschem/delay_gen_subckt.spice: build/xschem/delay_gen.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q '^\.subckt delay_gen ' $@ || { echo "no subcircuit delay_gen in $@"; rm -f $@; exit 1; }

# Draw the comparator with its trim capacitors
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && LAYOUT_OUT=comparator.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/comparator.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q "^LAYOUT DONE" build/layout/magic.log || { tail -20 build/layout/magic.log; rm -f $@; exit 1; }

# Redraw the committed picture of the layout
picture: build/layout/comparator.gds
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd png=doc/comparator_layout.png

# Synthesise the SAR logic
LOGIC_RTL := rtl/sar_delay.sv rtl/sar_logic.sv
HD_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

build/logic/sar_logic.gl.v: $(LOGIC_RTL) scripts/synth_logic.ys
	@mkdir -p build/logic
	ln -sf $(HD_LIBERTY) build/logic/hd_tt.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log scripts/synth_logic.ys

# Write the model's vectors for the logic testbench
build/logic/vectors.txt: scripts/logic_vectors.py model/adc.py
	python3 scripts/logic_vectors.py $@

# Convert the gates to a SPICE subcircuit
build/logic/sar_logic.spice: build/logic/sar_logic.gl.v scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< $@
