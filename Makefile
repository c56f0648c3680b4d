# ==========================================================
# Makefile  Benches, tests and sign-off of the gm-C filter
# ==========================================================
PYTHON  ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG  := signoff/filter.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac tune thd wake supply startup cmfb master floor unit
CORNERS := tt slow_cold fast_hot
CROSSINGS := ss_cold_passives_low,ff_hot_low_supply,ss_hot_passives_high,ff_cold_passives_low,ff_hot_passives_high
CROSSING_BENCHES := ac tune unit cmfb master wake startup supply thd

.PHONY: sim test pytest signoff pending unit crossings results layout picture clean

# every bench once at the typical corner
sim: layout
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# whole sign-off of each configuration; OPEN exits 0, FAIL and ERROR do not
signoff: layout pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending: what is not met yet"
	@cat signoff/pending

# one OTA unit at every corner (reviews R3 and R4)
unit: layout
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) unit --corner $$corner || exit 1; \
	done

# every block's bench at the crossings of the ranges, outside CI; the
# table goes into the datasheet whether the rows are met or not
crossings: layout
	@status=0; \
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out build/crossings -j 4 || status=$$?; \
	$(PYTHON) doc/results.py --config bench/crossings.toml --values build/crossings/spec/values.csv \
		--corners $(CROSSINGS) --table crossings --rst doc/datasheet.rst || exit 1; \
	exit $$status

# drawn core: Magic writes the GDS, then EXTBlock goes over the rppd array
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/extblock.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	test -s $@
	klayout -zz -r layout/extblock.py -rd gds=$@

# picture of the drawn core for the docs
picture: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds doc/layout_png.py
	klayout -zz -r doc/layout_png.py -rd gds=$< -rd png=$@

clean:
	rm -rf build

# README table and datasheet plot from the last whole sign-off run
results:
	$(PYTHON) doc/results.py --markdown README.md --rst doc/datasheet.rst
	$(PYTHON) doc/plots.py
