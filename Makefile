SIGNOFF ?= signoff
CONFIG := signoff/balun_driver.toml
CORNER ?= tt

.PHONY: check test signoff sim bench pending clean

check: test signoff pending

test:
	tclsh tests/run.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

# one bench at one corner while designing, e.g. make bench BENCH=sparam CORNER=ss_hot
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

sim:
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(SIGNOFF) sim $(CONFIG) sparam --corner tt

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
