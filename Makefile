# gophase build and checks
SHELL := /bin/bash

CONFIG := signoff/gophase.toml
CONFIGS := signoff/gophase.toml signoff/bq_ota.toml
SIM := signoff sim $(CONFIG)
JOBS ?= $(shell nproc)

.PHONY: all channel test measure-tests signoff pending clean layout layout-plot extract offset-100 crossings

# Run the whole channel at tt in both ranges and print the conversion gains.
all: channel

channel:
	@$(SIM) channel_fast --corner tt --out build/make/channel_fast -j 1 | grep -E "conv_gain_db|sum_rel_db|idd_ma|dark_mv|row"
	@$(SIM) channel_slow --corner tt --out build/make/channel_slow -j 1 | grep -E "conv_gain_db|sum_rel_db|idd_ma|dark_mv|row"

# The checks that CI runs.
test: measure-tests extract signoff

measure-tests:
	tclsh tests/measure/channel_measure.tcl
	tclsh tests/measure/settle_measure.tcl
	tclsh tests/measure/ota_loop_measure.tcl
	tclsh tests/measure/tia_loop_measure.tcl
	tclsh tests/measure/bias_start_measure.tcl
	tclsh tests/measure/tia_noise_measure.tcl
	tclsh tests/measure/dark_measure.tcl
	tclsh tests/measure/clkgen_measure.tcl
	tclsh tests/measure/mixer_measure.tcl
	tclsh tests/measure/bq_response_measure.tcl
	tclsh tests/measure/headroom_measure.tcl
	tclsh tests/layout/merge_fingers_test.tcl

# Run every configuration, print the open items whatever the verdict, then fail if any run failed.
signoff:
	@mkdir -p build; set -o pipefail; status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "---- signoff run $$config ----"; \
	    signoff run $$config -j $(JOBS) | tee build/signoff.$$name.log || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# Extract the drawn OTA and fold its fingers back into nf devices for the benches.
extract: layout
	signoff extract signoff/bq_ota.toml bq_ota
	tclsh layout/merge_fingers.tcl build/extracted/bq_ota.spice build/merged/bq_ota.spice

# Run the dark channel with 100 mismatch samples at ss_cold in both ranges (outside CI).
offset-100: extract
	$(SIM) channel_dark_fast channel_dark_slow --corner ss_cold --samples 100 -j $(JOBS) --out build/offset100

# Draw bq_ota with the kit's device generators and write its GDS.
layout:
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/bq_ota.tcl

# Plot the drawn bq_ota into doc/.
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/bq_ota.gds doc/bq_ota_layout.png

# Run each block's shortest bench at the crossings of the specification's ranges (outside CI).
crossings: extract
	@mkdir -p build; set -o pipefail; status=0; \
	signoff run crossings/crossings.toml -j $(JOBS) --out build/crossings | tee build/crossings.log || status=$$?; \
	echo "---- figures at each crossing ----"; \
	tclsh crossings/table.tcl build/crossings/spec/values.csv || status=1; \
	exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
