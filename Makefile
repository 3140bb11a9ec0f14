# agofloat: build the netlists and bench inputs, run the typical wake-up load, and sign off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/agofloat.toml

.PHONY: all build netlists osdi sequencer stimulus main test unit signoff charges corners crossings timing clean

all: build main

build: netlists osdi sequencer stimulus spice/cell_array.spice layout

netlists:
	bash scripts/netlist_cells.sh

osdi: build/osdi/fowler_nordheim.osdi

build/osdi/fowler_nordheim.osdi: va/fowler_nordheim.va
	mkdir -p build/osdi
	openvaf $< -o $@

spice/cell_array.spice spice/read_slice.spice: scripts/make_array.py
	$(PYTHON) scripts/make_array.py

# autoload sequencer for d_cosim in the wake-up bench
sequencer: build/sequencer/autoload_sequencer.vvp

build/sequencer/autoload_sequencer.vvp: rtl/autoload_sequencer.sv
	mkdir -p build/sequencer
	iverilog -g2012 -o $@ $<

stimulus: benches/charges.spice scripts/stimulus.py scripts/make_array.py
	$(PYTHON) scripts/stimulus.py all

# main job: typical wake-up load, words read and bit errors
main: build
	$(SIGNOFF) sim $(CONFIG) wakeup --corner tt

test: build unit rules signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration in signoff/, whole
signoff:
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    $(SIGNOFF) run $$config || status=1; done; exit $$status

# window search at tt, rewrites benches/charges.spice
charges: netlists
	$(PYTHON) scripts/window.py

# outside CI: edge margins and V_BL at every corner, block crossings
corners: build
	$(PYTHON) scripts/corner_report.py

# outside CI: window and access benches at the crossings of the specification's ranges
crossings: build
	$(PYTHON) scripts/crossings.py

# outside CI: one full-macro read cycle on one thread at tt and ss
timing: build
	$(PYTHON) scripts/cycle_time.py

# cell array drawn by Magic Tcl
.PHONY: layout rules plots datasheet
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	@test -f "$(MAGIC_RC)" || { echo "PDK_ROOT must point at the folder that holds ihp-sg13g2" >&2; exit 1; }
	mkdir -p build/gds
	rm -f build/gds/cell_array.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/cell_array.tcl < /dev/null > build/gds/cell_array.log 2>&1 \
	    || { tail -5 build/gds/cell_array.log >&2; exit 1; }
	test -s build/gds/cell_array.gds

# own measurements of LU.b and of the spacing beside wide lines, on the drawn array
rules: layout
	$(PYTHON) scripts/latchup_ties.py build/gds/cell_array.gds
	$(PYTHON) scripts/wide_spacing.py build/gds/cell_array.gds

clean:
	rm -rf build

# picture of the drawn array for the documents
plots: layout
	$(PYTHON) scripts/plot_layout.py

# outside CI: model bench at every corner and the offset run at ff, then the datasheet's plots
datasheet: build
	$(SIGNOFF) sim $(CONFIG) model --out build/datasheet/model
	$(SIGNOFF) sim $(CONFIG) offset --corner ff --out build/datasheet/offset
	$(PYTHON) scripts/plot_datasheet.py build/datasheet
