SIGNOFF ?= signoff
CONFIG := signoff/balun_driver.toml
CORE_CONFIG := signoff/balun_core.toml
CORNER ?= tt

.PHONY: check test signoff sim bench crossings headroom layout layout-png pending clean

check: test signoff pending

test:
	tclsh tests/run.tcl

# both configurations run even when the first fails
signoff: layout
	status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

# one bench at one corner while designing, e.g. make bench BENCH=sparam CORNER=ss_hot
bench: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

sim: layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(SIGNOFF) sim $(CONFIG) sparam --corner tt

# once, outside CI: the crossings of the ranges, no mismatch
CROSSINGS := ss_cold_3v6 ff_hot_3v0 ss_hot_passives_bcs ff_cold_passives_wcs
crossings: layout
	status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in sparam balance; do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
	  done; \
	done; \
	for corner in ff_hot_3v0 ss_hot_passives_bcs; do \
	  for bench in compression function; do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
	  done; \
	done; \
	exit $$status

# once, outside CI: headroom of the signal-path devices on the schematic
HEADROOM_CORNERS := tt ss_hot ss_cold ff_cold ss_cold_3v6 ff_hot_3v0 ss_hot_passives_bcs ff_cold_passives_wcs
headroom:
	status=0; \
	for corner in $(HEADROOM_CORNERS); do \
	  $(SIGNOFF) sim benches/headroom.toml headroom --corner $$corner --samples 0 || status=1; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# magic's log goes to build/layout/magic.log; a run that leaves no gds fails
layout:
	mkdir -p build/layout && rm -f build/layout/balun_core.gds
	magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/balun_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -s build/layout/balun_core.gds || { tail -20 build/layout/magic.log; exit 1; }

# the committed doc/balun_core_layout.png, drawn from the gds
layout-png: layout
	klayout -zz -r layout/plot.py

clean:
	rm -rf build
