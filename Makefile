# hogpulse: set-up, the main job and the tests
PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: setup pulses test pytest signoff layout pictures extracted trims characterise datasheet crossings stimuli clean

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test,plot]"
	touch $@

# one data-1 and one data-0 pulse at each amplitude code, tt, plotted to doc/pulses_tt.png
pulses: setup layout extracted
	signoff sim signoff/hogpulse.toml mismatch --corner tt --samples 0 --out build/pulses
	python3 benches/plot_pulses.py build/pulses/spec/mismatch/tt doc/pulses_tt.png

test: pytest signoff

pytest: setup
	python3 -m pytest -q

CONFIGS := hogpulse combiner tunable_resistor cap_bank

# Every configuration must end SIGNOFF PASS or OPEN (every failure on the pending list).
signoff: setup layout extracted
	@echo "== signoff/pending"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml | tee build/signoff_$$config.log; \
	    tail -n 1 build/signoff_$$config.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "$$config: sign-off verdict is neither PASS nor OPEN" >&2; status=1; }; \
	done; exit $$status

# drawn core, from IHP's PCells
DRAWN := combiner tunable_resistor cap_bank
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/draw.py layout/%.py ip/%.sp
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd block=$* -rd out=$@ -r layout/draw.py

# layout pictures for the docs
pictures: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/gds/%.gds layout/picture.py
	klayout -zz -rd gds=$< -rd out=$@ -r layout/picture.py

# Magic's netlists of the drawn blocks with parallel fingers merged, for the whole transmitter's runs
extracted: $(DRAWN:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/gds/%.gds signoff/%.toml hogpulse/netlist.py
	signoff extract signoff/$*.toml $*
	python3 -m hogpulse.netlist build/extracted/$*.spice $@

# the pulse bench's whole-range trim search at every corner, into benches/trims.csv
trims: setup layout extracted
	python3 benches/search_trims.py

# The pulse bench's capacitor-code and width sweeps at tt, ss_hot and ff_cold, outside CI, into
# doc/characterisation.csv. Each corner is one signoff sim on one core, and JOBS of them run at a time.
characterise: setup layout extracted
	JOBS=$(JOBS) python3 benches/characterise.py

# Datasheet plots and tables from a whole run of signoff/hogpulse.toml and doc/characterisation.csv
RUN ?= build/signoff/hogpulse
RUN_NAME ?= run in $(RUN)
datasheet: setup
	python3 benches/plot_datasheet.py $(RUN) --name "$(RUN_NAME)"

# Crossings of the supply, temperature and passive ranges, run once outside CI (doc/crossings.md).
# Each run is one signoff sim on one core, and JOBS of them run at a time.
# ss_cold is signed off for the whole transmitter and sf for the combiner, so each runs elsewhere as a crossing.
CROSSINGS := ff_hot ss_hot_bcs ff_cold_wcs
TRANSMITTER_CROSSINGS := sf $(CROSSINGS)
BLOCK_CROSSINGS := ss_cold $(CROSSINGS)
TRANSMITTER_BENCHES := hogpulse/pulse hogpulse/burst
BLOCK_BENCHES := combiner/kicks tunable_resistor/resistor cap_bank/bank
CROSSING_RUNS := $(foreach bench,$(TRANSMITTER_BENCHES),$(foreach corner,$(TRANSMITTER_CROSSINGS),build/crossings/$(bench)/$(corner).log)) \
    $(foreach bench,$(BLOCK_BENCHES),$(foreach corner,$(BLOCK_CROSSINGS),build/crossings/$(bench)/$(corner).log))
JOBS ?= 3

crossings: setup layout extracted
	rm -rf build/crossings
	mkdir -p build/crossings
	-JOBS=$(JOBS) /usr/bin/time -f %e -o build/crossings/trims.seconds \
	    python3 benches/search_trims.py signoff/crossings/hogpulse.toml benches/trims_crossings.csv $(TRANSMITTER_CROSSINGS)
	-/usr/bin/time -f %e -o build/crossings/runs.seconds $(MAKE) --no-print-directory -j $(JOBS) $(CROSSING_RUNS)
	python3 benches/crossings_table.py build/crossings doc/crossings.csv

# A missed row also ends signoff sim non-zero, so its exit is ignored here and the table reads the rows.
build/crossings/%.log:
	@mkdir -p $(@D)
	-HOGPULSE_TRIMS=$(CURDIR)/benches/trims_crossings.csv /usr/bin/time -f %e -o $(@:.log=.seconds) \
	    signoff sim signoff/crossings/$(word 1,$(subst /, ,$*)).toml $(word 2,$(subst /, ,$*)) \
	    --corner $(word 3,$(subst /, ,$*)) -j 1 --out $(@:.log=) > $@ 2>&1

stimuli:
	python3 benches/make_stimuli.py

clean:
	rm -rf build
