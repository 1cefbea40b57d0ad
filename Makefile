PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CELLS := ingavar_input ingavar_dmgtr ingavar_buffer ingavar_bias ingavar_detector
NETLISTS := $(CELLS:%=build/cells/%.spice)
LOGIC := logic/ingavar_ctrl.sv logic/ingavar_ctrl_cosim.sv

# every configuration; the included limits and bench lists are not run alone
CONFIGS = $(filter-out %.limits.toml %.benches.toml,$(wildcard signoff/*.toml))

.PHONY: all setup netlists logic tt test blocks crossings layout picture extracted_iip3 clean

all: setup netlists logic layout

# the Python packages that the measurements import
setup: build/setup.done

build/setup.done:
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest
	touch $@

netlists: $(NETLISTS)

logic: build/logic/ingavar_ctrl.vvp build/logic/ingavar_logic_gates.spice

# xschem wants a config folder in HOME, and parallel runs need the in-memory undo
build/cells/%.spice: cells/%.sch
	mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $<
	test -s $@

build/logic/ingavar_ctrl.vvp: $(LOGIC)
	mkdir -p build/logic
	iverilog -g2012 -o $@ -s ingavar_ctrl_cosim $(LOGIC)

build/logic/typical.lib: $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p build/logic
	cp $< $@

build/logic/ingavar_ctrl_gates.json: logic/ingavar_ctrl.sv logic/synth.ys build/logic/typical.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log logic/synth.ys

build/logic/ingavar_logic_gates.spice: build/logic/ingavar_ctrl_gates.json logic/gates_to_spice.py
	$(PYTHON) logic/gates_to_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@

# the DMGTR core drawn by the kit's device generators; Magic writes the subcells beside it
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ingavar_dmgtr.mag

build/layout/ingavar_dmgtr.mag: layout/ingavar_dmgtr.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ingavar_dmgtr.tcl > magic.log 2>&1
	test -s $@

picture: layout
	klayout -zz -r layout/picture.py

# IIP3 and the DMGTR improvement at ss_cold with the core extracted, every other cell as its schematic
extracted_iip3: all
	echo "signoff sim signoff/ingavar_dmgtr.toml iip3 --corner ss_cold" > doc/extracted_iip3.txt
	signoff sim signoff/ingavar_dmgtr.toml iip3 --corner ss_cold >> doc/extracted_iip3.txt 2>&1
	cat doc/extracted_iip3.txt

# the main job at the typical corner: gain per code and the whole circuit from power-up
tt: all
	signoff sim signoff/ingavar.toml gain --corner tt
	signoff sim signoff/ingavar.toml function --corner tt

# measurement tests, then every configuration whole; SIGNOFF FAIL stops here
test: all
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	for config in $(CONFIGS); do $(PYTHON) tools/bench_times.py build/signoff/$$(basename $$config .toml) || exit 1; done
	@echo "pending items, each still run and printed above:"
	@cat signoff/pending

# block benches at tt, recorded for the design review
blocks: all
	sh benches/blocks/record.sh > doc/block_benches_tt.txt

# each block's shortest bench once at the four crossings, recorded for the design review
crossings: all
	sh benches/crossings.sh > doc/crossings.txt

clean:
	rm -rf build
