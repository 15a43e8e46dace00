# jamrel build, benches and sign-off

PYTHON ?= python3
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all build ctrl test main chain rejection sim signoff clean

all: build

# everything that the sign-off runs read
build: ctrl

# control logic: Yosys into sky130_fd_sc_hd, then SPICE on the kit's cell netlists, and the
# gate netlist compiled for Icarus, which the chain bench runs through d_cosim
ctrl: build/ctrl/jamrel_ctrl.spice build/ctrl/jamrel_ctrl.vvp

build/ctrl/cells.lib: $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p build/ctrl
	cp $< $@

build/ctrl/jamrel_ctrl.json: rtl/jamrel_ctrl.sv rtl/jamrel_ctrl.ys build/ctrl/cells.lib
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -s rtl/jamrel_ctrl.ys

build/ctrl/jamrel_ctrl.spice: build/ctrl/jamrel_ctrl.json rtl/ctrl_spice.py
	$(PYTHON) rtl/ctrl_spice.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@

build/ctrl/jamrel_ctrl.vvp: benches/chain_ctrl.v build/ctrl/jamrel_ctrl.json
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s jamrel_ctrl_cosim -o $@ \
		benches/chain_ctrl.v build/ctrl/jamrel_ctrl.v $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v

test:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet --no-cache-dir pytest
	$(PYTHON) -m pytest -q tests

# the main job: the chain and the rejection at the typical corner
main: chain rejection

chain rejection: ctrl
	signoff sim signoff/jamrel.toml $@ --corner $(CORNER)

# one bench at one corner: make sim BENCH=noise CORNER=ss_cold
sim: ctrl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)
CONFIG ?= signoff/jamrel.toml

signoff: ctrl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
