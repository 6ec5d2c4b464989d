# ---------------------------------------------------------------------------
# Makefile  fenstep netlists, characterization and checks
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
export PDK := ihp-sg13g2
PYTHON  ?= python3
CELLS   := att_pi8 att_t4 att_t2 att_st1 att_st05 swdrv ronbias da da_bias
NETLIST := $(CELLS:%=build/xschem/%.spice)
CONFIG  := signoff/fenstep.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KITRES  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib
ATTEN   := att_pi8 att_t4 att_t2 att_st1 att_st05
TYPICAL := sparams compress settle function power stability loop model
CORNERS := tt,slow_hot,slow_cold,fast_cold
JOBS    ?= $(shell nproc)
XSCHEM  := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists layout extracted check test signoff pending clean
.DELETE_ON_ERROR:

# The typical benches run at once, one ngspice process a core.
all: netlists extracted
	@mkdir -p build
	@set -o pipefail; status=0; \
	signoff sim $(CONFIG) $(TYPICAL) --corner tt --samples 0 -j $(JOBS) --out build/signoff/typical \
	  | tee build/typical.log || status=1; \
	echo "---- typical figures ----"; $(PYTHON) benches/typical.py build/signoff/typical || status=1; \
	exit $$status

netlists: $(NETLIST)

# xschem exits 0 on a missing symbol, so the netlist is checked for its .subckt
build/xschem/%.spice: xschem/%.sch xschem/swstack.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	cd xschem && $(XSCHEM) -o ../build/xschem $*.sch > ../build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; cat build/xschem/$*.log; exit 1; }

# Magic exits 0 after a Tcl error, so the log is checked for the written GDS.
# The script runs again with the kit's typical and low-end wiring values, in
# folders of their own, for their resistance tables; their drawings must be
# the same shapes as the high-end run's, which is the one extracted.
layout: build/layout/atten_cells.gds

WIRINGS := typical low

build/layout/atten_cells.gds: layout/atten_cells.tcl layout/extblock.py layout/same_drawing.py spice/atten_core.spice $(ATTEN:%=build/xschem/%.spice)
	rm -rf build/layout && mkdir -p build/layout $(WIRINGS:%=build/layout/%)
	cd build/layout && ATTEN_NETLISTS=../xschem ATTEN_GDS=atten_cells.gds ATTEN_CORE=../../spice/atten_core.spice \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/atten_cells.tcl < /dev/null > magic.log 2>&1
	@grep -q '^wrote atten_cells.gds' build/layout/magic.log || { tail -20 build/layout/magic.log; rm -f $@; exit 1; }
	$(PYTHON) layout/extblock.py $@
	@for wiring in $(WIRINGS); do \
	  ( cd build/layout/$$wiring && ATTEN_WIRING=$$wiring ATTEN_NETLISTS=../../xschem ATTEN_GDS=atten_cells.gds \
	    ATTEN_CORE=../../../spice/atten_core.spice magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../layout/atten_cells.tcl < /dev/null > magic.log 2>&1 ); \
	  grep -q '^wrote atten_cells.gds' build/layout/$$wiring/magic.log || { tail -20 build/layout/$$wiring/magic.log; rm -f $@; exit 1; }; \
	  $(PYTHON) layout/extblock.py build/layout/$$wiring/atten_cells.gds > /dev/null || { rm -f $@; exit 1; }; \
	  $(PYTHON) layout/same_drawing.py $@ build/layout/$$wiring/atten_cells.gds || { rm -f $@; exit 1; }; \
	  cp build/layout/$$wiring/resistance_$$wiring.txt build/layout/ || { rm -f $@; exit 1; }; \
	done

# Magic's netlist keeps every gate finger apart, so the chain simulates a copy
# with the fingers of each device merged and the drawn resistance of each
# stack terminal, which a capacitance-only extraction leaves out, in series,
# with the temperature coefficient of the kit's wiring model.
# The configuration names that copy as the extracted netlist, so the
# extraction that makes it runs without it.
extracted: build/merged/atten_cells.spice

build/merged/fingers.spice: build/layout/atten_cells.gds $(ATTEN:%=build/xschem/%.spice) spice/atten_cells.spice fenstep/fingers.py
	signoff extract signoff/atten_core.toml atten_cells -D core_netlist= > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	@mkdir -p build/merged
	$(PYTHON) fenstep/fingers.py build/extracted/atten_cells.spice $@

build/merged/atten_cells.spice: build/merged/fingers.spice fenstep/terminals.py
	$(PYTHON) fenstep/terminals.py $< build/layout/resistance.txt build/layout/resistance_typical.txt \
	  build/layout/resistance_low.txt spice/atten_cells.spice build/xschem $(KITRES) $@

test:
	$(PYTHON) -m pytest -q -rx tests

# Both configurations run at once, so the drawn core's checks fill the cores
# that the chain's longest transients leave idle.
signoff: netlists layout extracted
	@mkdir -p build/logs && rm -f build/logs/*.status
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "---- signoff run $$config ----"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status
	@echo "---- bench run times ----"; for run in fenstep atten_core; do $(PYTHON) benches/runtimes.py build/signoff/$$run || exit 1; done

pending:
	@echo "---- signoff/pending ----"; cat signoff/pending

check: netlists layout extracted test signoff pending

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Longer runs outside CI
# ---------------------------------------------------------------------------
.PHONY: mismatch crossed candidates compare-extraction touchstone iip3

# 32 fixed-seed samples of the chain at slow_cold and tt
mismatch: netlists
	set -o pipefail; signoff sim $(CONFIG) sparams --corner slow_cold,tt --samples 32 -j $(JOBS) --out build/signoff/mismatch \
	  | tee build/mismatch.log

# shortest bench of each block at the crossed corners of corners/crossed.toml
CROSSED := fast_hot_low,ss_bcs_hot,ss_bcs_cold,ff_wcs_cold,ff_wcs_hot
crossed: netlists
	set -o pipefail; signoff sim corners/crossed.toml amp stability ron loop drive cells --corner $(CROSSED) \
	  --samples 0 --out build/signoff/crossed | tee build/crossed.log

# phase corrections of the 8 and 4 dB cells, locked and crossed corners
candidates: netlists
	set -o pipefail; signoff sim $(CONFIG) candidates --corner $(CORNERS) --samples 0 -j 3 \
	  --out build/signoff/candidates | tee build/candidates.log
	set -o pipefail; signoff sim corners/crossed.toml candidates --corner $(CROSSED) --samples 0 -j 3 \
	  --out build/signoff/candidates-crossed | tee -a build/candidates.log

# The core bench at tt on Magic's netlist as written (pre_layout=0), on the
# same with pre_layout as merged, and on the merged copy before the terminal
# resistors. The last two must agree; a missed row still leaves its states,
# which the script reads.
build/extracted/atten_cells_apart.spice: build/merged/fingers.spice
	$(PYTHON) fenstep/fingers.py --apart build/extracted/atten_cells.spice $@

compare-extraction: extracted build/extracted/atten_cells_apart.spice
	@rm -rf build/signoff/compare-*
	-signoff sim signoff/atten_core.toml core --corner tt --samples 0 \
	  -D core_netlist=build/extracted/atten_cells.spice --out build/signoff/compare-magic > build/compare-magic.log 2>&1 & \
	signoff sim signoff/atten_core.toml core --corner tt --samples 0 \
	  -D core_netlist=build/extracted/atten_cells_apart.spice --out build/signoff/compare-apart > build/compare-apart.log 2>&1 & \
	signoff sim signoff/atten_core.toml core --corner tt --samples 0 \
	  -D core_netlist=build/merged/fingers.spice --out build/signoff/compare-merged > build/compare-merged.log 2>&1 & wait
	$(PYTHON) benches/compare_extraction.py magic=build/signoff/compare-magic/spec/core/tt \
	  apart=build/signoff/compare-apart/spec/core/tt merged=build/signoff/compare-merged/spec/core/tt

# one 4-port file a state and corner, ports 1 inp, 2 inn, 3 outp, 4 outn. The
# sim exits non-zero while a pending row misses, so its status is not taken;
# fenstep/touchstone.py writes no file unless every state of every corner is
# there with its wiring line.
touchstone: netlists extracted
	-signoff sim $(CONFIG) sparams --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/signoff/touchstone
	rm -rf build/touchstone
	$(PYTHON) -m fenstep.touchstone build/signoff/touchstone build/touchstone --corner $(CORNERS)

# two-tone IM3 of code 0 at tt, against the model's iip3_dbm
iip3: netlists layout extracted
	set -o pipefail; signoff sim $(CONFIG) twotone --corner tt --samples 0 --out build/signoff/iip3 | tee build/iip3.log
