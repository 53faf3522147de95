# alpine-gauge build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bias ota ota_sh dac phases gain_core
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIG := signoff/alpine_gauge.toml
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PYTHON_EXE ?= python3

.PHONY: all netlists rtl layout test clean logic-test middlebrook-test crossings spread nulls sheets datasheet layout-picture flow mim

all: netlists rtl layout
	signoff sim $(CONFIG) channel --corner tt

netlists: $(NETLISTS)

# xschem exits 1 now and then with no netlist when HOME has no .xschem, so make it and check the file
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(dir $@)) $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

# gain_core drawn from the kit's PCells; the GDS stays in build/
layout: build/layout/gain_core.gds

# the script also writes the MIM area that it drew, beside the GDS
build/layout/gain_core.gds: layout/gain_core.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/gain_core.py $@

build/layout/gain_core.mim.txt: build/layout/gain_core.gds
	@test -s $@ || { echo "layout/gain_core.py wrote no $@"; exit 1; }

# MIM of the whole channel against a bound well under the kit's MIM.gR, which is a limit per chip
MIM_LIMIT_UM2 := 120000
mim: netlists build/layout/gain_core.mim.txt
	python3 scripts/mim_total.py --levels spice/gain_stage.spice spice/alpine_gauge.spice \
		--leaf $(foreach leaf,$(filter-out gain_core,$(LEAVES)),$(leaf)=build/netlist/$(leaf).spice) \
		gain_core=drawn:build/layout/gain_core.mim.txt --limit $(MIM_LIMIT_UM2)

# picture of the drawn core for the design notes
layout-picture: build/layout/gain_core.gds
	klayout -zz -rd gds=$< -rd png=doc/img/gain_core.png -rd width=700 -r layout/png.py

# nulling logic: the image that d_cosim loads; its Icarus benches are the sign-off benches logic and reset
rtl: build/rtl/null_search.vvp

build/rtl/null_search.vvp: rtl/null_search.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# the co-simulation smoke deck; ngspice exits 0 when d_cosim can't load its image, so the deck is
# judged by its printout
logic-test: rtl
	@mkdir -p build/logic/cosim_smoke
	printf 'set num_threads=1\n' > build/logic/cosim_smoke/.spiceinit
	ln -sf ../../rtl/null_search.vvp build/logic/cosim_smoke/null_search.vvp
	cd build/logic/cosim_smoke && ngspice -b ../../../tests/cases/cosim_smoke.sp > cosim_smoke.log 2>&1; \
		grep -E '^[a-z_]+ = ' cosim_smoke.log
	@while read -r line; do \
		grep -qxF "$$line" build/logic/cosim_smoke/cosim_smoke.log || { echo "cosim_smoke: expected $$line"; exit 1; }; \
	done < tests/cases/null_search_smoke.expected

# null_search through the stock OpenROAD flow, with its slacks and route violations; signoff's bench flow runs the same
flow:
	python3 scripts/flow.py --out build/flow

# the loop bench's Middlebrook lines (benches/middlebrook.inc) on a loop of known gain and phase;
# ngspice's exit code alone would pass a deck whose measures failed, so the figures are checked too
middlebrook-test:
	@mkdir -p build/middlebrook
	printf 'set num_threads=1\n' > build/middlebrook/.spiceinit
	cd build/middlebrook && ngspice -b ../../tests/cases/middlebrook_loop.sp > middlebrook_loop.log 2>&1 \
		|| { cat middlebrook_loop.log; echo "middlebrook-test: ngspice failed"; exit 1; }
	python3 scripts/middlebrook_known.py tests/cases/middlebrook_loop.sp build/middlebrook/middlebrook_loop.log

# the bias, DAC and phase sheets are written by scripts, because their arrays and repeated cells are long
sheets:
	python3 tools/sheets/gen_bias.py xschem/bias.sch
	python3 tools/sheets/gen_dac.py xschem/dac.sch
	python3 tools/sheets/gen_phases.py xschem/phases.sch

# datasheet plots and the table of rows from the signoff run in build/signoff, which RUN names
datasheet:
	@test -n "$(RUN)" || { echo "datasheet: name the run, such as RUN='CI run of commit 1234abc'"; exit 1; }
	test -x build/venv/bin/python || (python3 -m venv build/venv && build/venv/bin/pip install -q matplotlib)
	build/venv/bin/python scripts/plot_datasheet.py build/signoff/alpine_gauge/spec doc/img
	python3 scripts/datasheet_tables.py build/signoff/alpine_gauge --run "$(RUN)" --rst doc/datasheet_rows.rst --readme README.md

# what CI runs: the build, the measurement tests, the Middlebrook lines, the co-simulation smoke deck and the whole sign-off
test: netlists rtl layout
	python3 -m unittest discover -s tests -v
	$(MAKE) mim
	$(MAKE) middlebrook-test
	$(MAKE) logic-test
	@# The configurations run side by side, each printing its log once it has ended: gain_core's
	@# few runs then fit in the time that the whole channel's longest runs leave cores idle.
	@mkdir -p build/logs; status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config -j $(JOBS) > build/logs/signoff_$$name.log 2>&1 & echo $$! > build/logs/signoff_$$name.pid; \
	done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		wait $$(cat build/logs/signoff_$$name.pid) || status=1; \
		echo "== signoff run $$config -j $(JOBS)"; cat build/logs/signoff_$$name.log; \
	done; \
	exit $$status
	@echo "signoff/pending:"
	@cat signoff/pending

# each block's shortest bench at the crossings beyond the locked corners, outside CI;
# the figures land in sweeps/crossings.txt, misses and failed runs too
CROSSING_BENCHES := startup dac ota phases gain loop
CROSSING_CORNERS := ss_cold_fastpass ff_cold_slowpass ff_hot_low ss_cold_shift
crossings: netlists layout
	@echo "# make crossings, $$(git describe --always --dirty), gain_core extracted, the other blocks from their schematics" > sweeps/crossings.txt
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		signoff sim sweeps/crossings.toml $$bench --corner $$corner 2>&1 | grep -v '^Not a sign-off' >> sweeps/crossings.txt \
			|| echo "$$bench $$corner: the run failed" >> sweeps/crossings.txt; \
	done; done
	@cat sweeps/crossings.txt

# the whole channel at pre-strains across the nulling range at the locked corners, outside CI,
# SPREAD_JOBS runs at a time; every result lands in sweeps/spread.txt, misses and failed runs too
SPREAD_OHM := -65.3 -61.8 -30.6 -7.9 0.4 18.2 47.3 62.6 65.4
SPREAD_CORNERS := tt ss_cold ff_hot
SPREAD_JOBS ?= 2
spread: netlists rtl layout
	@rm -rf build/spread && mkdir -p build/spread
	@git describe --always --dirty > build/spread/commit
	@for corner in $(SPREAD_CORNERS); do for ohm in $(SPREAD_OHM); do echo $$corner $$ohm; done; done | \
		xargs -P $(SPREAD_JOBS) -L 1 sh -c 'start=$$(date +%s); \
			signoff sim $(CONFIG) channel --corner $$0 -D prestrain=$$1 --out build/spread/$$0_$$1 \
				> build/spread/$$0_$$1.out 2>&1; status=$$?; \
			echo "channel $$0 at $$1 Ohm: signoff sim exited with $$status after $$(( $$(date +%s) - start )) s of wall time" \
				>> build/spread/$$0_$$1.out'
	@echo "# make spread, $$(cat build/spread/commit), gain_core extracted and the other blocks schematic, one pre-strain a run" > sweeps/spread.txt
	@echo "# row main_tt holds at tt alone, so its lines at the other corners are left out" >> sweeps/spread.txt
	@for corner in $(SPREAD_CORNERS); do for ohm in $(SPREAD_OHM); do \
		grep -v -e '^Not a sign-off' -e '^row main_tt, .* at [a-z_]*_[a-z]*$$' build/spread/$${corner}_$$ohm.out >> sweeps/spread.txt; \
	done; done
	@cat sweeps/spread.txt

# null_search on the model at the locked corners, outside CI: the model bench gives each corner's
# parameters, then 1000 gauges over the nulling range are nulled with 20 uV rms of seeded noise a
# held sample; the histogram of code errors lands in sweeps/nulls.txt, misses and failed runs too
comma := ,
empty :=
space := $(empty) $(empty)
NULLS_CORNERS := tt ss_cold ff_hot
nulls: netlists rtl layout
	@rm -rf build/nulls && mkdir -p build/nulls
	-signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(NULLS_CORNERS)) -j 2 --out build/nulls/runs \
		> build/nulls/model.out 2>&1
	python3 scripts/nulls.py build/nulls/runs $(NULLS_CORNERS) --bench-log build/nulls/model.out \
		--record sweeps/nulls.txt --commit $$(git describe --always --dirty)

clean:
	rm -rf build
