# ==========================================================
# Makefile  Benches, tests and sign-off of the gm-C filter
# ==========================================================
PYTHON  ?= python3
CONFIG  := signoff/filter.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac tune thd wake supply startup cmfb master floor unit
CORNERS := tt slow_cold fast_hot

.PHONY: sim test pytest signoff pending unit results clean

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

clean:
	rm -rf build

# README table and datasheet plot from the last whole sign-off run
results:
	$(PYTHON) doc/results.py --markdown README.md --rst doc/datasheet.rst
	$(PYTHON) doc/plots.py
