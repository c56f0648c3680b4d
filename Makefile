# ==========================================================
# Makefile  Benches, tests and sign-off of the gm-C filter
# ==========================================================
PYTHON  ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG  := signoff/filter.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac tune thd wake supply startup cmfb master floor unit
CORNERS := tt slow_cold fast_hot

.PHONY: sim test pytest signoff pending unit results layout picture clean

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
