# PARCEL
CONFIG := signoff/parcel.toml
SIM := signoff sim $(CONFIG)

.PHONY: test unit rtl signoff function reference code-step seeds vtarget-sweep gap-checks crossings clean

# tests: measurement code, then the sign-off
test: unit rtl signoff

unit:
	python3 -m pytest -q tests

rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

signoff:
	signoff run $(CONFIG); status=$$?; echo "== signoff/pending"; cat signoff/pending; exit $$status

# main job: whole circuit with the trim search at the typical corner
function: rtl
	$(SIM) function --corner tt

# review runs outside CI, recorded in doc/review_runs.rst
reference:
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do $(SIM) reference --corner $$corner --out build/review/reference_$$corner; done

code-step:
	$(SIM) code_step --corner tt --out build/review/code_step

seeds: rtl
	$(SIM) function --corner ff_cold,ss_hot --samples 8 --out build/review/seeds

OFFSETS_FINE := $(shell python3 -c "print(','.join(f'{k*0.002:.3f}' for k in range(-50, 51)))")
OFFSETS_COARSE := $(shell python3 -c "print(','.join(f'{k*0.01:.2f}' for k in range(-10, 11)))")

vtarget-sweep: rtl
	$(SIM) function --corner tt --samples 0 --at target_offset=$(OFFSETS_FINE) --out build/review/vtarget_50k
	$(SIM) function_slow --corner tt --at target_offset=$(OFFSETS_COARSE) --out build/review/vtarget_5k

gap-checks:
	for corner in ff_hot ss_cold; do \
	  $(SIM) gap_checks --corner $$corner --at iin=5e-6 --at rload=600e3 --out build/review/gap_checks_$${corner}_600k; \
	  $(SIM) gap_checks --corner $$corner --at iin=30e-6 --at rload=60e3 --out build/review/gap_checks_$${corner}_60k; \
	done

clean:
	rm -rf build .pytest_cache
