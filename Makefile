# alpine-gauge build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bias ota dac phases gain_core
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIG := signoff/alpine_gauge.toml

.PHONY: all netlists rtl test clean

all: netlists rtl
	signoff sim $(CONFIG) channel --corner tt

netlists: $(NETLISTS)

# xschem exits 1 now and then with no netlist when HOME has no .xschem, so make it and check the file
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(dir $@)) $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

clean:
	rm -rf build
