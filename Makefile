# jamrel build, benches and sign-off

PYTHON ?= python3
# the Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all build ctrl flow layout extract plot-layout test main chain filter sim signoff decode-mismatch crossed clean

all: build

# everything that the sign-off runs read
build: ctrl layout extract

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

# ctrl through the stock OpenROAD flow, as signoff's flow bench runs it (not part of build)
flow: ctrl
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) flow/run.py

# drawn filter: both stages, built by klayout.db
layout: build/layout/jamrel_filter.gds

build/layout/jamrel_filter.gds: layout/jamrel_filter.py
	$(LAYOUT_PYTHON) layout/jamrel_filter.py $@

# the filter's extraction (signoff's, by Magic) with its fingers merged, which every bench
# simulates
extract: build/merged/jamrel_filter.spice

build/merged/jamrel_filter.spice: build/layout/jamrel_filter.gds layout/merge_fingers.py \
		spice/jamrel_filter.spice spice/jamrel_stage.spice spice/jamrel_servo.spice
	signoff extract signoff/jamrel_filter.toml jamrel_filter -D merged=
	mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py build/extracted/jamrel_filter.spice $@

plot-layout: doc/jamrel_filter_layout.png

doc/jamrel_filter_layout.png: build/layout/jamrel_filter.gds layout/plot.py
	klayout -zz -rd gds=$< -rd png=$@ -rd width=1400 -rd height=430 -r layout/plot.py

test:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet --no-cache-dir pytest
	$(PYTHON) -m pytest -q tests

# the main job: the chain and the drawn filter at the typical corner, side by side
main:
	$(MAKE) -j 2 chain filter

chain: build
	signoff sim signoff/jamrel.toml chain --corner $(CORNER) --samples 0 -j 2 --out build/main/chain

filter: build
	signoff sim signoff/jamrel_filter.toml filter --corner $(CORNER) --out build/main/filter

# one bench at one corner: make sim BENCH=noise CORNER=ss_cold
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)
CONFIG ?= signoff/jamrel.toml

# Records too long for CI, their results kept in the README, failures too
# the chain over five mismatch seeds at each corner
decode-mismatch: build
	mkdir -p build/records
	for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/jamrel.toml chain --corner $$corner --samples 5 -j 5 \
			--out build/records/decode_mismatch_$$corner | tee build/records/decode_mismatch_$$corner.txt; \
	done

# each block's short benches once at the corners that the locked ones leave out
CROSSED := ss_hot ff_hot_low ff_cold_high tt_rc_high tt_rc_low
crossed: build
	$(PYTHON) benches/crossed.py build/crossed/jamrel_crossed.toml
	for corner in $(CROSSED); do \
		signoff sim build/crossed/jamrel_crossed.toml startup clkgen cmfb servo stage detector comparator \
			--corner $$corner --samples 0 -j 4 --out build/crossed/$$corner | tee build/crossed/$$corner.txt; \
	done

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
