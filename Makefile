# thaboost: build and check.
#   make                  netlist the xschem cells, draw the core, run every bench but tran at the typical corner (side
#                         by side, no mismatch samples) and print the tables
#   make typ-tran         the tran bench at the typical corner (1.0 us of soft start, then the tone 60 ns at 1/100 of a period)
#   make sim BENCH=rf CORNER=tt   one bench at one corner
#   make test             the project's own tests (measurement code, dead-bias cases)
#   make layout           draw the cells (layout/CELL.tcl, Magic in batch): build/layout/CELL.gds
#   make model            compile the Verilog-A model (model/thaboost_lna.va, OpenVAF): build/model/thaboost_lna.osdi;
#                         the `model` bench (model/fit.tcl) fits it at a corner: make sim BENCH=model CORNER=slow
#   make check            what CI runs: netlist, layout, `signoff run` on each configuration, the tests, the pending list
#   make contributions    recorded runs outside CI: gm mismatch and corner contributions, noise shares (runs/)
#   make crossings        recorded runs outside CI: the crossing corners, rail orders, trim and tuning codes (runs/crossings.md)
#   make datasheet RUN=build/signoff/thaboost [COMMIT=abc1234]   doc/datasheet.md and its curves doc/ds_*.png from a
#                         finished `signoff run signoff/thaboost.toml` folder (doc/datasheet.tcl, gnuplot)
#   make two-tone         recorded runs outside CI on the extracted core: two tones at -40 and -30 dBm per tone at tt, slow
#                         and fast, IM3 slope, P1dB at tt and slow, the model beside them (runs/two-tone.md, runs/two-tone.csv)
#   make spread           recorded runs outside CI: gain, NF and S11 over 30 mismatch samples a corner (runs/spread.md)
#   make sweeps           recorded runs outside CI: gain, NF and S11 at 2.44 GHz against temperature and supply
#                         (runs/sweeps.md, runs/sweeps.csv)
#   make ic-wiring        the straps' capacitance between thaboost_ic's cells from Magic's extractions (runs/ic_wiring.md)
#   make rc               recorded runs outside CI: rf and stab at tt, slow and fast on the core's RC extraction beside
#                         the capacitance-only one (runs/rc.md, runs/rc.csv)
# Only SIGNOFF PASS from `signoff run` is signed off.

SHELL   := /bin/bash
# the kit's xschemrc reads $(PDK)
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS   := lna_core cgm_bias gate_feed
BENCHES := rf stab gm startup tran model wake
# `make` runs these (about a minute on 8 cores once the core is drawn); the tran bench, the whole LNA from the
# supply ramp and then 60 ns of tone at 1/100 of a period (15k steps; 146 s at tt, 620c6c6), the longest: `make typ-tran`
TYP_BENCHES := $(filter-out tran,$(BENCHES))
CONFIG  := signoff/thaboost.toml
BENCH   ?= rf
CORNER  ?= tt

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist model sim typ test check clean technique contributions crossings two-tone sweeps spread rc datasheet ic-wiring $(BENCHES:%=typ-%)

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

sim: netlist layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every bench once at the typical corner, side by side (one ngspice thread each) and without mismatch samples
# (CI's `signoff run` keeps the 30 samples a corner); each bench leaves its table in
# build/signoff/thaboost.sim.BENCH/spec/table.md, printed at the end
typ: netlist layout model
	@$(MAKE) --no-print-directory -j$(words $(TYP_BENCHES)) $(TYP_BENCHES:%=typ-%)
	@for b in $(TYP_BENCHES); do cat build/signoff/thaboost.sim.$$b/spec/table.md || exit 1; done
	@echo "make: the tran bench (function_tt, function) is not in this table: make typ-tran"

$(BENCHES:%=typ-%): typ-%: netlist layout model
	@signoff sim $(CONFIG) $* --corner tt --samples 0 >build/typ-$*.log 2>&1 || { cat build/typ-$*.log; exit 1; }
	@head -n 1 build/typ-$*.log

test: netlist layout model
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

# the Verilog-A model, compiled from source (the .osdi is never committed)
model: build/model/thaboost_lna.osdi
build/model/thaboost_lna.osdi: model/thaboost_lna.va
	@mkdir -p build/model
	openvaf model/thaboost_lna.va -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@test -s $@ || { echo "OpenVAF wrote no $@"; exit 1; }

# DR-1 and DR-8 contribution tables (recorded runs outside CI, schematic, about 30 minutes on three jobs with the
# three-bit trim; runs/contrib.tcl now reads the four-bit trim (codes 0..15, code 8 untrimmed, rb_trim's segments),
# but runs/contributions.txt is still the three-bit design's record: not rerun since):
# untrimmed gm (trim code 8) under mismatch by device group at tt / slow / fast, the corner centres split into
# their causes, the trim's gm against code at 27 C, the trim as built and an ideal trim over 30 seeds, and the
# noise sources' shares of F-1 at tt and fast (trim code 8); doc/design.md sections 4 and 5 quote
# runs/contributions.txt
contributions: netlist
	@set -o pipefail; { echo "# make contributions: runs/contrib.tcl on the schematic (build/xschem), gm bench with its trim search (contributions of gm at code 8); doc/design.md sections 4-5"; \
	  tclsh runs/contrib.tcl selftest && for c in tt slow fast; do tclsh runs/contrib.tcl gm-groups $$c 30 || exit 1; done; \
	  tclsh runs/contrib.tcl gm-centres && tclsh runs/contrib.tcl gm-sens && \
	  for c in tt slow fast; do tclsh runs/contrib.tcl gm-trim $$c 30 || exit 1; done; \
	  tclsh runs/contrib.tcl noise tt && tclsh runs/contrib.tcl noise fast; } | tee runs/contributions.txt

# the crossings (DR-11, DR-12, start-up rail orders, trim codes 0 and 7): recorded runs outside CI, three at a
# time; runs/crossings.tcl writes runs/crossings.md (generated, committed with its generator)
crossings: netlist layout
	tclsh runs/crossings.tcl 3

# two tones and compression on the transistors (design review DR-9, R-5): recorded runs outside CI, three at a
# time (about 15 minutes); runs/twotone.tcl writes runs/two-tone.md and runs/two-tone.csv (generated, committed with
# their generator); the model's figures stand beside them once signoff/thaboost.toml has the bench model
two-tone: netlist layout model
	tclsh runs/twotone.tcl 3

# gain, NF and S11 against temperature and supply (tt; the rf bench): recorded runs outside CI, three at a time;
# runs/sweeps.tcl writes runs/sweeps.md and runs/sweeps.csv (generated, committed with their generator)
sweeps: netlist layout
	tclsh runs/sweeps.tcl 3

# rf and stab at tt, slow and fast with lna_core's wire resistance (Magic's RC extraction, `signoff sim -D
# parasitics=rc`) beside CI's capacitance-only extraction (design review R-17, R-20): recorded runs outside CI, three
# at a time (about two minutes); runs/rc.tcl adds the commit's rows to runs/rc.csv and writes runs/rc.md from it
# (generated, committed with their generator)
rc: netlist layout model
	tclsh runs/rc.tcl 3

# the RF figures over 30 mismatch samples a corner, at trim code 8 and at each sample's searched code: recorded
# runs outside CI, three at a time; runs/spread.tcl writes runs/spread.md and runs/spread.csv (generated, committed
# with their generator), which doc/datasheet.tcl reads
spread: netlist layout model
	tclsh runs/spread.tcl 3

# the capacitance of the straps between thaboost_ic's cells: Magic's extractions of the macro and of each drawn cell
# (`signoff extract`), and runs/ic_wiring.tcl, which writes runs/ic_wiring.md (generated, committed with its
# generator); netlist/thaboost_ic.spice's thaboost_ic_wired carries its values
.PHONY: ic-wiring
ic-wiring: netlist layout
	@for c in lna_core gate_feed cgm_bias thaboost_ic; do \
	    signoff extract signoff/$$c.toml >build/extract-$$c.log 2>&1 || { cat build/extract-$$c.log; exit 1; }; done
	tclsh runs/ic_wiring.tcl $$(git rev-parse --short HEAD) >runs/ic_wiring.md.new && mv runs/ic_wiring.md.new runs/ic_wiring.md
	@cat runs/ic_wiring.md

# the drawn cells: each layout/CELL.tcl run by Magic in batch with the kit's generators, in a folder of its own
# (build/layout/CELL/, with its device .mag files), writes build/layout/CELL.gds; the assembly thaboost_ic reads the
# drawn leaves' GDS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES  := $(patsubst layout/%.tcl,%,$(filter-out layout/thaboost_ic.tcl,$(wildcard layout/*.tcl)))
.PHONY: layout
layout: $(LEAVES:%=build/layout/%.gds) $(if $(wildcard layout/thaboost_ic.tcl),build/layout/thaboost_ic.gds)

build/layout/thaboost_ic.gds: $(LEAVES:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl
	@rm -rf build/layout/$* $@ && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl >magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@grep -q '^$* bbox' build/layout/$*/magic.log || { grep -v '^Moving label' build/layout/$*/magic.log | tail -20; exit 1; }
	@test -s build/layout/$*/$*.gds || { echo "Magic wrote no build/layout/$*/$*.gds"; exit 1; }
	cp build/layout/$*/$*.gds $@
	@if [ -f build/layout/$*/$*.lef ]; then cp build/layout/$*/$*.lef build/layout/$*.lef; fi

# doc/layout.png and doc/layout_ic.png, pictures of the drawn core and of the macro, generated by layout/picture.py (klayout module of $(PYTHON_EXE))
PYTHON_EXE ?= python3
.PHONY: layout-picture
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/lna_core.gds doc/layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/thaboost_ic.gds doc/layout_ic.png

# the datasheet: doc/datasheet.tcl reads a finished `signoff run signoff/thaboost.toml` folder RUN (its figures,
# report and the benches' run folders) and writes doc/datasheet.md and the curves doc/ds_*.png with gnuplot. The
# commit that made RUN: COMMIT=..., else RUN/commit (.ci/run writes it), else the datasheet says it is not recorded.
# gnuplot (Debian's gnuplot-nox) and tcllib are installed with apt-get where missing, as .ci/run installs tcllib.
RUN    ?= build/signoff/thaboost
COMMIT ?=
datasheet:
	@command -v gnuplot >/dev/null || { echo "make datasheet: installing gnuplot-nox"; mkdir -p build; \
	    (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox) >build/apt-gnuplot.log 2>&1 \
	    || { cat build/apt-gnuplot.log; echo "make datasheet: gnuplot is missing and apt-get could not install gnuplot-nox"; exit 1; }; }
	@command -v gnuplot >/dev/null || { echo "make datasheet: gnuplot is still missing after installing gnuplot-nox"; exit 1; }
	@echo 'package require csv; package require json' | tclsh >/dev/null 2>&1 || { mkdir -p build; \
	    (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcllib) >build/apt-tcllib.log 2>&1 \
	    || { cat build/apt-tcllib.log; echo "make datasheet: tcllib (csv, json) is missing and apt-get could not install it"; exit 1; }; }
	tclsh doc/datasheet.tcl $(RUN) $(COMMIT)
