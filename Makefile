SIGNOFF ?= signoff
CONFIG := signoff/balun_driver.toml
CORE_CONFIG := signoff/balun_core.toml
CORNER ?= tt

.PHONY: check test signoff sim bench crossings headroom body-effect layout extracted layout-png model model-sweep results pending clean plots xfmr-tolerance

check: test signoff pending

test:
	tclsh tests/run.tcl

# both configurations run even when the first fails
signoff: extracted model
	status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

# one bench at one corner while designing, e.g. make bench BENCH=sparam CORNER=ss_hot
bench: extracted model
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

sim: extracted
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(SIGNOFF) sim $(CONFIG) sparam --corner tt

# once, outside CI: the crossings of the ranges, no mismatch
CROSSINGS := ss_cold_3v6 ff_hot_3v0 ss_hot_passives_bcs ff_cold_passives_wcs
crossings: extracted
	status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in sparam balance supply; do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
	  done; \
	done; \
	for corner in ff_hot_3v0 ss_hot_passives_bcs ss_cold_3v6; do \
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

# the verilog-a model, compiled for ngspice
model: build/model/balun_driver.osdi

build/model/balun_driver.osdi: model/balun_driver.va
	mkdir -p build/model
	openvaf $< -o $@

# outside ci: fits at every corner, then the model alone over the band
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
model-sweep: extracted model
	mkdir -p build/model/runs
	status=0; pids=""; \
	for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/model/runs/$$corner \
	    > build/model/runs/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	tclsh model/sweep.tcl build/model/runs doc/model_sweep.txt doc/model_sweep.png $(MODEL_CORNERS) || status=1; \
	exit $$status

# outside ci: every testbench at every corner, schematic and extracted, for the
# datasheet's results table. signoff sim exits 1 on a missed row, so the table
# generator judges each run by its logs instead
results: extracted model
	rm -rf build/results && mkdir -p build/results
	tclsh doc/results.tcl jobs | xargs -P 6 -L 1 sh -c \
	  '$(SIGNOFF) sim $(CONFIG) $$1 --corner $$2 $$( [ $$0 = schematic ] && echo --schematic ) \
	    $$( [ $$0 = nominal ] && echo --samples 0 ) \
	    --out build/results/$$0/$$1_$$2 -j 1 > build/results/$$0-$$1-$$2.log 2>&1; true'
	tclsh doc/results.tcl table build/results doc/results.rst
	tclsh doc/results.tcl stress build/results doc/stress.rst
	tclsh doc/results.tcl model build/results doc/model_fit.rst

# magic's log goes to build/layout/magic.log; a run that leaves no gds fails
layout:
	mkdir -p build/layout && rm -f build/layout/balun_core.gds
	magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/balun_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -s build/layout/balun_core.gds || { tail -20 build/layout/magic.log; exit 1; }

# magic's netlist of the drawn core with each device's fingers merged, which the
# driver's configuration simulates; balun_core.toml judges magic's own
extracted: layout
	$(SIGNOFF) extract $(CORE_CONFIG) > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	tclsh layout/merge_fingers.tcl build/extracted/balun_core.spice build/extracted/balun_core_merged.spice

# the committed doc/balun_core_layout.png, drawn from the gds
layout-png: layout
	klayout -zz -r layout/plot.py

clean:
	rm -rf build

# once, outside CI: body effect and threshold of the signal-path devices on the schematic, a corner per job
body-effect:
	status=0; pids=; \
	for corner in tt ss_hot ss_cold ff_cold; do \
	  ( $(SIGNOFF) sim benches/datasheet.toml body_effect --corner $$corner --schematic --samples 0 --out build/body_effect/$$corner; \
	    first=$$?; \
	    $(SIGNOFF) sim benches/datasheet.toml threshold --corner $$corner --schematic --samples 0 --out build/threshold/$$corner && exit $$first ) & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	test $$status = 0 && tclsh doc/body_effect.tcl build doc/body_effect.txt

# the datasheet curves in doc/plot_*.png, from the runs of make results
plots:
	tclsh doc/plots.tcl

# once, outside CI: the transformer tolerance set at ss_hot on the extracted core,
# each case in its own copy under build/xfmr_tolerance, into doc/xfmr_tolerance.rst
xfmr-tolerance: extracted
	SIGNOFF=$(SIGNOFF) tclsh benches/xfmr_tolerance.tcl
