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

.PHONY: sim test pytest signoff pending unit crossings mismatch study rref records mechanisms results layout picture clean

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

# 30 fixed mismatch seeds of the thd bench at tt, outside CI; the table
# of every seed goes into the datasheet, failed seeds too
mismatch: layout
	@status=0; \
	signoff sim $(CONFIG) thd --corner tt --samples 30 --out build/mismatch -j 4 || status=$$?; \
	$(PYTHON) doc/seeds.py build/mismatch --seeds 30 --limit -38 --rst doc/datasheet.rst || status=1; \
	exit $$status

# which devices' mismatch sets the output common mode and the THD, one
# group at a time on fixed seeds (design notes 11 and 12), outside CI
STUDY := $(PYTHON) bench/mismatch_groups.py
study: layout
	signoff sim $(CONFIG) ac --corner tt --samples 2 --schematic --out build/study/ac_run -j 2
	signoff sim $(CONFIG) thd --corner tt --samples 2 --schematic --out build/study/thd_run -j 2
	$(STUDY) build/study/ac_run/spec/ac/tt_sample_1 bench/groups/cm.txt --seeds 12 \
		--figure cm_offset_mv -j 6 --out build/study/cm > build/study/cm.txt && cat build/study/cm.txt
	$(STUDY) build/study/ac_run/spec/ac/tt_sample_1 bench/groups/cm_cmfb.txt --seeds 12 \
		--figure cm_offset_mv -j 6 --out build/study/cm_cmfb > build/study/cm_cmfb.txt && cat build/study/cm_cmfb.txt
	$(STUDY) build/study/thd_run/spec/thd/tt_sample_1 bench/groups/thd.txt --seeds 8 \
		--figure thd_db,hd2_db,hd3_db --post "python3 $(CURDIR)/bench/thd.py thd.txt --start 2e-6" \
		-j 6 --out build/study/thd > build/study/thd.txt && cat build/study/thd.txt
	$(STUDY) build/study/thd_run/spec/thd/tt_sample_1 bench/groups/master.txt --seeds 6 \
		--figure thd_db,hd2_db,hd3_db --post "python3 $(CURDIR)/bench/thd.py thd.txt --start 2e-6" \
		-j 6 --out build/study/master > build/study/master.txt && cat build/study/master.txt

# what sets the THD residue at tt, on transistors (design note 15), outside CI
MECHANISMS := signoff sim bench/mechanisms.toml --corner tt --samples 0 -j 3
mechanisms: layout
	$(MECHANISMS) thd_amplitude --at amplitude=0.025,0.05,0.2,0.3 --out build/mechanisms/thd_amplitude
	$(MECHANISMS) thd --schematic --out build/mechanisms/thd_schematic
	$(MECHANISMS) thd_100k thd_300k thd_2meg thd_3meg floor_100k ac_swing --out build/mechanisms/frequency
	$(MECHANISMS) unit_core unit_core_20k unit_held unit_stage --at amplitude=0.1,0.14 --out build/mechanisms/unit
	$(MECHANISMS) unit_core --schematic --out build/mechanisms/unit_core_schematic
	$(MECHANISMS) unit_rref --out build/mechanisms/unit_rref
	$(MECHANISMS) unit_stage --at cextra=-27.7f,-10f,0,27.7f,55.5f,111f --out build/mechanisms/unit_stage_cextra
	$(MECHANISMS) unit_stage --at ccextra=-14.9f,14.9f --out build/mechanisms/unit_stage_cc
	$(MECHANISMS) unit_stage --at gtrim=0.811u,-0.795u --out build/mechanisms/unit_stage_trim
	$(MECHANISMS) unit_stage_20k --at gtrim=2.483u,1.638u,0.811u,0,-0.795u,-1.574u,-2.338u \
		--out build/mechanisms/unit_stage_20k_trim
	$(MECHANISMS) thd_study --at cextra=0,-27.7f,55.5f --out build/mechanisms/thd_study_cextra
	$(MECHANISMS) thd_all --at cextra=0,-27.7f,-41.6f,55.5f --out build/mechanisms/thd_all_cextra
	$(MECHANISMS) thd_all --at gtrim=0.811u,-0.795u --out build/mechanisms/thd_all_trim

# records too long for CI, on the model at tt: THD against amplitude and
# frequency, two-tone IM3 and the dynamic range at every code; the tables
# and plots go into the datasheet, failures too
records: layout
	@status=0; \
	signoff sim bench/records.toml records --corner tt --out build/records -j 1 || status=$$?; \
	$(PYTHON) doc/records.py build/records --corner tt --rst doc/datasheet.rst || exit 1; \
	exit $$status

# the model against the thd bench with Rref of every undrawn stage scaled
# by 0.98 and 1.02, both on the schematic, in copies of the project and
# outside CI; bench/rref.py prints the table for the design review
RREF_SCALES := 0.98 1.00 1.02
rref: layout
	@for scale in $(RREF_SCALES); do \
		copy=build/rref/$$scale; rm -rf $$copy; mkdir -p $$copy/build; \
		git ls-files -z | xargs -0 cp --parents -t $$copy; \
		cp -r build/layout $$copy/build/; \
		sed -i "/^xrr[ab] /s/l=48.4u/l=$$($(PYTHON) -c "print(round(48.4 * $$scale, 3))")u/" $$copy/ip/ffgm_in.spice; \
		grep -q "l=$$($(PYTHON) -c "print(round(48.4 * $$scale, 3))")u" $$copy/ip/ffgm_in.spice || exit 1; \
	done
	@status=0; for scale in $(RREF_SCALES); do \
		(cd build/rref/$$scale && signoff sim signoff/filter.toml thd model --corner tt --schematic --samples 0 \
			--out build/run -j 2 > run.log 2>&1) & \
	done; wait; \
	$(PYTHON) bench/rref.py $(addprefix build/rref/,$(RREF_SCALES)) || status=1; exit $$status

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
