# aged-sense: make writes the libraries, make test judges them

JOBS ?= 2
LIBRARY := build/lib/tt/aged_sense_tt.lib
SOURCES := $(wildcard tcl/*.tcl decks/*.sp cells/*.spice flows/*.tcl)

.PHONY: all test suite signoff mirror clean

all: $(LIBRARY)

$(LIBRARY): $(SOURCES)
	tclsh flows/fresh.tcl $(JOBS)

test: $(LIBRARY)
	tclsh tests/all.tcl; suite=$$?; \
	signoff run signoff/aged-sense.toml; signoff=$$?; \
	test $$suite -eq 0 -a $$signoff -eq 0

suite: $(LIBRARY)
	tclsh tests/all.tcl

signoff: $(LIBRARY)
	signoff run signoff/aged-sense.toml

mirror:
	tclsh tests/mirror.tcl

clean:
	rm -rf build
