# aged-sense: make writes the libraries, make test judges them

JOBS ?= 2
LIBRARY := build/lib/tt/aged_sense_tt.lib
SOURCES := $(wildcard tcl/*.tcl decks/*.sp cells/*.spice flows/*.tcl checks/*.tcl)

AGED_10Y := build/lib/tt_bti_10y/aged_sense_tt_bti_10y.lib
AGED_1Y := build/lib/tt_bti_1y/aged_sense_tt_bti_1y.lib
HISTORY_CORNERS := tt tt_bti_10y tt_bti_1y sg13g2_typ sg13g2_typ_bti_10y sg13g2_typ_bti_1y
SAMPLE := lib/aged_sense_tt_xnor2_1.lib
SAMPLE_BUILT := build/lib/sample/aged_sense_tt_xnor2_1.lib

.PHONY: all test suite signoff signoff-1y signoff-all twins twins-sample twins-aged vth-twins history paths mapping study thermal mirror readback readback-sample view-check vth stress-check sample clean

all: $(LIBRARY) $(AGED_10Y) $(AGED_1Y)

$(LIBRARY): $(SOURCES)
	tclsh flows/fresh.tcl $(JOBS)

$(AGED_10Y): $(LIBRARY)
	tclsh flows/aged.tcl 10y $(JOBS)

$(AGED_1Y): $(LIBRARY)
	tclsh flows/aged.tcl 1y $(JOBS)

# CI judges the fresh and 10-year corners and the fixed sample of the SG13G2 twins; signoff goes
# first, since the suite draws the histograms from its reference CSV, and the path and mapping
# benches before the suite, which reads their reports. The view of the three-state cells is
# signed off whole beside each library.
test: $(LIBRARY) $(AGED_10Y)
	signoff run signoff/aged-sense.toml; signoff=$$?; \
	signoff run signoff/aged-sense-view.toml; view=$$?; \
	tclsh checks/paths.tcl tt tt_bti_10y; paths=$$?; \
	tclsh checks/mapping.tcl tests/cases/mapping.v tt tt_bti_10y; mapping=$$?; \
	tclsh checks/mapping.tcl tests/cases/compare_add.v tt tt_bti_10y; second=$$?; \
	tclsh flows/sg13g2.tcl $(JOBS) sample; twins=$$?; \
	signoff run signoff/aged-sense-sg13g2-sample.toml; twinsignoff=$$?; \
	tclsh checks/paths.tcl -chain tests/cases/chain_sg13g2_sample.v sg13g2_typ; twinpaths=$$?; \
	tclsh checks/mapping.tcl tests/cases/mapping.v sg13g2_typ; twinmapping=$$?; \
	tclsh checks/mapping.tcl tests/cases/compare_add.v sg13g2_typ; twinsecond=$$?; \
	tclsh tests/all.tcl; suite=$$?; \
	for status in $$suite $$signoff $$view $$paths $$mapping $$second $$twins $$twinsignoff $$twinpaths $$twinmapping $$twinsecond; do \
		test $$status -eq 0 || exit 1; \
	done

# The 1-year library is released only after its own SIGNOFF PASS; the chain is timed at every
# corner, and both designs are mapped once and timed with the fresh and both aged libraries
signoff-1y: $(AGED_1Y) $(AGED_10Y)
	signoff run signoff/aged-sense.toml -D stamp=1y
	signoff run signoff/aged-sense-view.toml -D stamp=1y
	tclsh checks/paths.tcl tt tt_bti_10y tt_bti_1y
	tclsh checks/mapping.tcl tests/cases/mapping.v tt tt_bti_10y tt_bti_1y
	tclsh checks/mapping.tcl tests/cases/compare_add.v tt tt_bti_10y tt_bti_1y

# Every twin at sg13g2_typ and both aged twin corners, and every cell of both kits signed off at
# every corner with the chain, both mapped designs, the threshold sweep, the twins' tests and the
# history bench; CI builds the sample of the twins alone
signoff-all: signoff-1y twins-aged
	tclsh flows/storage.tcl $(JOBS)
	signoff run signoff/aged-sense-all.toml
	signoff run signoff/aged-sense-all.toml -D stamp=1y
	signoff run signoff/aged-sense-sg13g2.toml
	signoff run signoff/aged-sense-sg13g2.toml -D stamp=1y
	signoff run signoff/aged-sense-sg13g2-view.toml
	signoff run signoff/aged-sense-sg13g2-view.toml -D stamp=1y
	tclsh checks/point.tcl sg13g2_typ_bti_1y sg13g2_ebufn_2 TE_B Z A=1 rise three_state_enable 0.9519 0.01245
	tclsh checks/point.tcl sg13g2_typ_bti_1y sg13g2_ebufn_2 TE_B Z A=1 rise three_state_enable 1.107 0.01817
	tclsh checks/paths.tcl sg13g2_typ sg13g2_typ_bti_10y sg13g2_typ_bti_1y
	tclsh checks/mapping.tcl tests/cases/mapping.v sg13g2_typ sg13g2_typ_bti_10y sg13g2_typ_bti_1y
	tclsh checks/mapping.tcl tests/cases/compare_add.v sg13g2_typ sg13g2_typ_bti_10y sg13g2_typ_bti_1y
	tclsh checks/vth.tcl sg13g2_typ_bti_10y
	tclsh checks/vth.tcl sg13g2_typ_bti_1y
	tclsh tests/all.tcl twins.test full/twins.test
	$(MAKE) history

# Every enable grid point of both kits' three-state cells at every written corner, run again after
# the data input switched while the driver was off, for the results; no difference gates
history:
	for corner in $(HISTORY_CORNERS); do tclsh checks/history.tcl $$corner $(JOBS) || exit 1; done

twins:
	tclsh flows/sg13g2.tcl $(JOBS)

twins-aged: twins
	tclsh flows/aged.tcl 10y $(JOBS) ihp-sg13g2
	tclsh flows/aged.tcl 1y $(JOBS) ihp-sg13g2

# The twins' 10-year sweep, as the planted twin fault needs
vth-twins:
	tclsh checks/vth.tcl sg13g2_typ_bti_10y

twins-sample:
	tclsh flows/sg13g2.tcl $(JOBS) sample

suite: $(LIBRARY)
	tclsh tests/all.tcl

signoff: $(LIBRARY)
	signoff run signoff/aged-sense.toml

paths: $(LIBRARY) $(AGED_10Y)
	tclsh checks/paths.tcl tt tt_bti_10y

mapping: $(LIBRARY) $(AGED_10Y)
	tclsh checks/mapping.tcl tests/cases/mapping.v tt tt_bti_10y
	tclsh checks/mapping.tcl tests/cases/compare_add.v tt tt_bti_10y

study: $(LIBRARY) $(AGED_10Y)
	tclsh flows/study.tcl $(JOBS)

# The loop of the 10-year corner at two ambient temperatures, and its plot
thermal: $(AGED_10Y)
	tclsh flows/thermal.tcl 45 85
	python3 scripts/thermal_plot.py build/thermal/loop.png "Ta 45 C" build/thermal/45/loop.csv "Ta 85 C" build/thermal/85/loop.csv

mirror:
	tclsh tests/mirror.tcl

readback:
	tclsh checks/ecsm_readback.tcl tt $(LIBRARY)

readback-sample:
	tclsh checks/ecsm_readback.tcl tt $(SAMPLE_BUILT) sky130_fd_sc_hd__xnor2_1

# The released tt library against its view, as the planted index fault needs
view-check:
	tclsh checks/view.tcl tt

vth:
	tclsh checks/vth.tcl tt_bti_10y

stress-check:
	tclsh tests/all.tcl stress.test

sample: $(LIBRARY)
	tclsh flows/sample.tcl $(SAMPLE)

clean:
	rm -rf build
