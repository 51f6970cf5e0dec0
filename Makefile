# PARCEL
CONFIG := signoff/parcel.toml
SIM := signoff sim $(CONFIG)

.PHONY: test unit rtl layout taps picture datasheet signoff function reference code-step seeds vtarget-sweep gap-checks long-gap near-limit start-handover stability-low ripple series-conductance crossings clean

# tests: measurement code, then the sign-off
test: unit rtl layout taps signoff

unit:
	python3 -m pytest -q tests

rtl: build/rtl/trim_sar.vvp build/rtl/tag_power_up.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the power-up bench's logic: trim_sar with the tag's controller and code memory
build/rtl/tag_power_up.vvp: benches/tag_power_up.sv rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# drawn shunt, from its script
PYTHON_EXE ?= python3

layout: build/extracted/shunt_grounded.spice

build/gds/shunt.gds: layout/shunt.py layout/draw.py circuits/shunt.spice
	$(PYTHON_EXE) layout/shunt.py $@

build/extracted/shunt.spice: build/gds/shunt.gds
	signoff extract layout/magic.toml shunt

build/extracted/shunt_grounded.spice: build/extracted/shunt.spice layout/couplings.py
	python3 layout/couplings.py $< $@

# drawn comparator, from its script
layout: build/extracted/comparator_grounded.spice

build/gds/comparator.gds: layout/comparator.py layout/draw.py circuits/comparator.spice
	$(PYTHON_EXE) layout/comparator.py $@

build/extracted/comparator.spice: build/gds/comparator.gds layout/magic.toml
	signoff extract layout/magic.toml comparator

build/extracted/comparator_grounded.spice: build/extracted/comparator.spice layout/couplings.py
	python3 layout/couplings.py $< $@

picture: doc/comparator_layout.png

doc/comparator_layout.png: build/gds/comparator.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# drawn clamp, from its script
layout: build/extracted/clamp_grounded.spice

build/gds/clamp.gds: layout/clamp.py layout/draw.py circuits/clamp.spice
	$(PYTHON_EXE) layout/clamp.py $@

build/extracted/clamp.spice: build/gds/clamp.gds
	signoff extract layout/magic.toml clamp

build/extracted/clamp_grounded.spice: build/extracted/clamp.spice layout/couplings.py
	python3 layout/couplings.py $< $@

.PHONY: clamp-picture
picture: clamp-picture

clamp-picture: build/gds/clamp.gds
	$(PYTHON_EXE) layout/picture.py $< doc/clamp_layout.png

# drawn series path, from its script
layout: build/extracted/series_grounded.spice

build/gds/series.gds: layout/series.py layout/draw.py circuits/series.spice
	$(PYTHON_EXE) layout/series.py $@

build/extracted/series.spice: build/gds/series.gds
	signoff extract layout/magic.toml series

build/extracted/series_grounded.spice: build/extracted/series.spice layout/couplings.py
	python3 layout/couplings.py $< $@

.PHONY: series-picture
picture: series-picture

series-picture: build/gds/series.gds
	$(PYTHON_EXE) layout/picture.py $< doc/series_layout.png

# latch-up: every part of each drawn block's N+ Activ in the substrate, and of its P+ Activ in an
# N-well, within 20 um of a tie (the kit's deck checks only that some part of each shape is)
GDS := build/gds/shunt.gds build/gds/series.gds build/gds/clamp.gds build/gds/comparator.gds

taps: $(GDS)
	$(PYTHON_EXE) layout/tap_reach.py $(GDS)

# the layout picture in doc/ (committed), drawn from the built GDS
picture: build/gds/shunt.gds
	$(PYTHON_EXE) layout/picture.py $< doc/shunt_layout.png

# datasheet table and plots from the spec folder of a sign-off run (matplotlib, outside CI)
RUN_SPEC ?= build/signoff/parcel/spec
RUN_NAME ?= sign-off run in $(RUN_SPEC)

datasheet:
	python3 doc/datasheet.py $(RUN_SPEC) "$(RUN_NAME)"

# each verdict's output is kept in build/signoff-logs, and its failed items and verdict lines are
# printed again after the pending list, so that the last lines of a CI log say what failed
SIGNOFF_CONFIGS := signoff/shunt.toml signoff/series.toml signoff/clamp.toml signoff/comparator.toml $(CONFIG)
SIGNOFF_LOGS := $(patsubst signoff/%.toml,build/signoff-logs/%.txt,$(SIGNOFF_CONFIGS))

signoff: layout
	mkdir -p build/signoff-logs; status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  log=build/signoff-logs/$$(basename $$config .toml); \
	  { signoff run $$config; echo $$? > $$log.rc; } 2>&1 | tee $$log.txt; \
	  test "$$(cat $$log.rc)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== failed checks and items not on the pending list, and the verdicts"; \
	grep -h -E '^(FAIL|ERROR) |^ +fail |^SIGNOFF ' $(SIGNOFF_LOGS) | grep -v '\[open: '; \
	exit $$status

# main job: whole circuit with the trim search at the typical corner (every target that
# simulates the whole circuit builds the drawn shunt first, whose extracted netlist it runs)
function: rtl layout
	$(SIM) function --corner tt

# review runs outside CI, recorded in doc/review_runs.rst
reference: layout
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do $(SIM) reference --corner $$corner --out build/review/reference_$$corner; done

code-step: layout
	$(SIM) code_step --corner tt --out build/review/code_step

seeds: rtl layout
	$(SIM) function --corner ff_cold,ss_hot --samples 8 --out build/review/seeds

OFFSETS_FINE := $(shell python3 -c "print(','.join(f'{k*0.002:.3f}' for k in range(-50, 51)))")
OFFSETS_COARSE := $(shell python3 -c "print(','.join(f'{k*0.01:.2f}' for k in range(-10, 11)))")

vtarget-sweep: rtl layout
	$(SIM) function --corner tt --samples 0 --at target_offset=$(OFFSETS_FINE) --out build/review/vtarget_50k
	$(SIM) function_slow --corner tt --at target_offset=$(OFFSETS_COARSE) --out build/review/vtarget_5k

gap-checks: layout
	for corner in ff_hot ss_cold; do \
	  $(SIM) gap_checks --corner $$corner --at iin=5e-6 --at rload=600e3 --out build/review/gap_checks_$${corner}_600k; \
	  $(SIM) gap_checks --corner $$corner --at iin=30e-6 --at rload=60e3 --out build/review/gap_checks_$${corner}_60k; \
	done

long-gap: layout
	$(SIM) long_gap --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/review/long_gap

# step up and gap 2 uA above each corner's series limit (model bench figures)
NEAR_LIMIT := tt:37.3e-6 ss_cold:32.9e-6 ss_hot:33.9e-6 ff_cold:42.1e-6 ff_hot:41.9e-6

near-limit: layout
	for pair in $(NEAR_LIMIT); do \
	  $(SIM) near_limit --corner $${pair%%:*} --at iin=$${pair##*:} --out build/review/near_limit_$${pair%%:*}; \
	done

start-handover: layout
	$(SIM) start_handover --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --at rload=60e3,600e3 --at istep=50e-6,2e-3 --out build/review/start_handover

# shunt loop margin at 5 uA into 600 kOhm, from pulses (no operating point stands there)
stability-low: layout
	$(SIM) stability_low --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/review/stability_low

ripple: layout
	for corner in tt ss_hot ff_hot; do \
	  $(SIM) ripple --corner $$corner -j 6 --at iin=50e-6,1e-3 --at ripple=0.1,0.5,0.9,1.0 --at fripple=1e4,1e5,1e6 --out build/review/ripple_$$corner; \
	done

series-conductance: layout
	$(SIM) series_conductance --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/review/series_conductance

# shortest bench of each block at the crossings of the ranges, in a configuration without rows
CROSSINGS := signoff sim review/crossings.toml
CROSSING_CORNERS := ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs,ss_cold,ff_hot

# run every part, then fail if any part failed
crossings: rtl layout
	status=0; \
	$(CROSSINGS) clamp startup function --corner $(CROSSING_CORNERS) -j 2 --out build/review/crossings || status=1; \
	$(CROSSINGS) gap_checks --corner $(CROSSING_CORNERS) -j 2 --at iin=5e-6 --at rload=600e3 --out build/review/crossings_gap_600k || status=1; \
	$(CROSSINGS) gap_checks --corner $(CROSSING_CORNERS) -j 2 --at iin=30e-6 --at rload=60e3 --out build/review/crossings_gap_60k || status=1; \
	exit $$status

clean:
	rm -rf build .pytest_cache
