# thaboost: build and check.
#   make                  netlist the xschem cells and run every bench at the typical corner, then print the table
#   make sim BENCH=rf CORNER=tt   one bench at one corner
#   make test             the project's own tests (measurement code, dead-bias cases)
#   make check            what CI runs: netlist, `signoff run` on each configuration, the tests, the pending list
# Only SIGNOFF PASS from `signoff run` is signed off.

SHELL   := /bin/bash
# the kit's xschemrc reads $(PDK)
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS   := lna_core cgm_bias gate_feed
BENCHES := rf stab gm startup tran
CONFIG  := signoff/thaboost.toml
BENCH   ?= rf
CORNER  ?= tt

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist sim typ test check clean technique

all: typ

netlist: $(NETLISTS)

# xschem writes each leaf cell as a .subckt with its subcells (lna_core holds gm_mirror and tune_bank).
# One xschem at a time: several starting together can exit with no netlist.
.NOTPARALLEL: netlist
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o ../build/xschem $*.sch >../build/xschem/$*.log 2>&1 || { cat ../build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist of $* lacks a subcell"; rm -f $@; exit 1; }

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every bench once at the typical corner; signoff leaves the table of figures in spec/table.md
typ: netlist
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt || exit 1; done

test: netlist
	tclsh tests/run.tcl

check:
	bash .ci/run

clean:
	rm -rf build

# the technique against its equations (hand deck, typical corner, schematic); doc/design.md quotes its output
technique: netlist
	@mkdir -p build/technique
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/technique/.spiceinit
	echo 'set num_threads=1' >> build/technique/.spiceinit
	cd build/technique && ngspice -b ../../runs/technique.spice 2>&1 | tee technique.log | grep -E '^[a-z_]+ = |technique'

# the drawn core: layout/lna_core.tcl run by Magic in batch with the kit's generators; writes
# build/layout/lna_core.gds (and the device .mag files beside it)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl >magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@grep -q '^lna_core bbox' build/layout/magic.log || { grep -v '^Moving label' build/layout/magic.log | tail -20; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }
