# ==========================================================
# Makefile  Benches, tests and sign-off of the gm-C filter
# ==========================================================
PYTHON  ?= python3
CONFIG  := signoff/filter.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac tune thd wake supply startup cmfb master floor unit
CORNERS := tt slow_cold fast_hot
CROSSINGS := ss_cold_passives_low,ff_hot_low_supply,ss_hot_passives_high,ff_cold_passives_low,ff_hot_passives_high
CROSSING_BENCHES := ac tune unit cmfb master wake startup supply thd

.PHONY: sim test pytest signoff pending unit crossings results clean

# every bench once at the typical corner
sim:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# whole sign-off of each configuration; OPEN exits 0, FAIL and ERROR do not
signoff: pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending: what is not met yet"
	@cat signoff/pending

# one OTA unit at every corner (reviews R3 and R4)
unit:
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) unit --corner $$corner || exit 1; \
	done

# every block's bench at the crossings of the ranges, outside CI; the
# table goes into the datasheet whether the rows are met or not
crossings:
	@status=0; \
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out build/crossings -j 4 || status=$$?; \
	$(PYTHON) doc/results.py --config bench/crossings.toml --values build/crossings/spec/values.csv \
		--corners $(CROSSINGS) --table crossings --rst doc/datasheet.rst || exit 1; \
	exit $$status

clean:
	rm -rf build

# README table and datasheet plot from the last whole sign-off run
results:
	$(PYTHON) doc/results.py --markdown README.md --rst doc/datasheet.rst
	$(PYTHON) doc/plots.py
