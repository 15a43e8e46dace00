# jamrel build, benches and sign-off

PYTHON ?= python3
# the Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all ctrl layout plot-layout test main chain rejection sim signoff clean

all: ctrl

# control logic: Yosys into sky130_fd_sc_hd, then SPICE on the kit's cell netlists
ctrl: build/ctrl/jamrel_ctrl.spice

build/ctrl/cells.lib: $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p build/ctrl
	cp $< $@

build/ctrl/jamrel_ctrl.json: rtl/jamrel_ctrl.sv rtl/jamrel_ctrl.ys build/ctrl/cells.lib
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -s rtl/jamrel_ctrl.ys

build/ctrl/jamrel_ctrl.spice: build/ctrl/jamrel_ctrl.json rtl/ctrl_spice.py
	$(PYTHON) rtl/ctrl_spice.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@

# drawn filter: both stages, built by klayout.db
layout: build/layout/jamrel_filter.gds

build/layout/jamrel_filter.gds: layout/jamrel_filter.py
	$(LAYOUT_PYTHON) layout/jamrel_filter.py $@

plot-layout: doc/jamrel_filter_layout.png

doc/jamrel_filter_layout.png: build/layout/jamrel_filter.gds layout/plot.py
	klayout -zz -rd gds=$< -rd png=$@ -rd width=1400 -rd height=430 -r layout/plot.py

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
