PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/outread.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

LEAVES := cell latch predec rowdrv wdrv rx olat wlcap wlload enrload
NETLISTS := $(LEAVES:%=build/netlist/outread_%.spice)

CORNERS := tt ss_cold ff_hot sf_hot fs_hot

.PHONY: all setup netlist generated pex typical corners crossings mc check test clean layout extract model bist bist-bench flow flow-bench datasheet

all: netlist

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/netlist/outread_%.spice: xschem/outread_%.sch
	@mkdir -p $(@D) "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/$(@D) -N $(@F) $< > $@.log 2>&1 || { cat $@.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt outread_$* ' $@ || { cat $@.log; rm -f $@; exit 1; }

generated: setup pex
	$(PYTHON) spice/gen_netlists.py --check
	$(PYTHON) -m outread.patterns check

typical: netlist generated layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt

corners: netlist generated layout
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) function --corner $$corner || exit 1; \
		$(SIGNOFF) sim $(CONFIG) walk --corner $$corner || exit 1; \
	done

# the shortest bench of each block at the crossings of the ranges, and the passives against the
# transistors through benches/crossings.toml
CROSSING_BENCHES := bwm hsnm access fight rblleak skew hold

crossings: netlist generated layout
	for bench in $(CROSSING_BENCHES); do \
		for crossing in "ss_cold" "ss_cold --at temp=105" "ff_hot --at vdd=1.08" "ff_hot --at temp=-40" \
				"sf_hot --at temp=-40" "fs_hot --at temp=-40"; do \
			$(SIGNOFF) sim $(CONFIG) $$bench --corner $$crossing --samples 0 || exit 1; \
		done; \
		for corner in ff_wcs ss_bcs; do \
			$(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done

mc: netlist setup layout pex
	$(SIGNOFF) sim $(CONFIG) bwm --corner ss_cold --samples 300 --out build/mc/bwm
	$(SIGNOFF) sim $(CONFIG) hsnm --corner ff_hot --at vdd=1.08 --samples 300 --out build/mc/hsnm
	$(SIGNOFF) sim $(CONFIG) fight --corner ss_cold --samples 300 --out build/mc/fight
	$(SIGNOFF) sim $(CONFIG) rblleak --corner ff_hot --samples 300 --out build/mc/rblleak
	$(SIGNOFF) sim benches/mc.toml standby --corner ff_hot --samples 30 --out build/mc/standby

test: setup
	$(PYTHON) -m pytest -q tests

check: test netlist generated layout
	$(SIGNOFF) run $(CONFIG)

# magic exits 0 after a script error, so the old GDS is removed first and the new one checked
layout:
	@mkdir -p build/gds
	rm -f build/gds/outread_column.gds build/gds/outread_three_columns.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/outread_column.tcl < /dev/null > build/gds/outread_column.log 2>&1
	@test -s build/gds/outread_column.gds -a -s build/gds/outread_three_columns.gds || \
		{ cat build/gds/outread_column.log; exit 1; }
	$(PYTHON) -m outread.rules build/gds/outread_column.gds
	$(PYTHON) -m outread.rules build/gds/outread_three_columns.gds

# Magic's extraction of the drawn columns with every capacitor scaled by the kit's cap corner
# factor, which the macro signs off on; gen_netlists.py reads the slice's loads from it too
DRAWN := outread_column outread_three_columns

pex: layout
	$(SIGNOFF) extract signoff/outread_column.toml $(DRAWN)
	for cell in $(DRAWN); do \
		$(PYTHON) -m outread.parasitics build/extracted/$$cell.spice build/pex/$$cell.spice || exit 1; \
	done

extract: netlist pex
	$(SIGNOFF) sim signoff/outread_column.toml column --corner tt

# the model at tt: access against supply and RBL load, checked against the transistors at twice
# the RBL load and at 1.0 V; tables in build/model
model: netlist generated layout
	$(SIGNOFF) sim benches/model.toml model_sweep --corner tt --out build/model/signoff
	@cat build/model/access_checks.csv

# the March controller's cocotb bench against the model memory, outputs in build/bist
bist: setup
	$(PYTHON) tests/bist/run.py --list --check

bist-bench:
	@$(PYTHON) tests/bist/run.py

# the March controller through the stock ORFS flow, timed at the slow and fast corners
flow:
	flow/run_flow.sh
	@echo "logs, reports and the layout are in build/flow"

flow-bench:
	@flow/run_flow.sh

# reads the outputs of signoff run on both configurations, make mc and make model
datasheet: setup
	$(PYTHON) doc/datasheet.py --build build

clean:
	rm -rf build
