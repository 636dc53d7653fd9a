# aged-sense: make writes the libraries, make test judges them

JOBS ?= 2
LIBRARY := build/lib/tt/aged_sense_tt.lib
SOURCES := $(wildcard tcl/*.tcl decks/*.sp cells/*.spice flows/*.tcl checks/*.tcl)

SAMPLE := lib/aged_sense_tt_ebufn_2.lib

.PHONY: all test suite signoff mirror readback sample clean

all: $(LIBRARY)

$(LIBRARY): $(SOURCES)
	tclsh flows/fresh.tcl $(JOBS)

# signoff goes first, since the suite draws the histograms from its reference CSV
test: $(LIBRARY)
	signoff run signoff/aged-sense.toml; signoff=$$?; \
	tclsh tests/all.tcl; suite=$$?; \
	test $$suite -eq 0 -a $$signoff -eq 0

suite: $(LIBRARY)
	tclsh tests/all.tcl

signoff: $(LIBRARY)
	signoff run signoff/aged-sense.toml

mirror:
	tclsh tests/mirror.tcl

readback:
	tclsh checks/ecsm_readback.tcl tt $(LIBRARY)

sample: $(LIBRARY)
	tclsh flows/sample.tcl $(SAMPLE)

clean:
	rm -rf build
