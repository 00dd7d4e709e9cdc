# gophase build and checks
SHELL := /bin/bash

CONFIG := signoff/gophase.toml
SIM := signoff sim $(CONFIG)
JOBS ?= $(shell nproc)

.PHONY: all channel test measure-tests signoff pending clean

# Run the whole channel at tt in both ranges and print the conversion gains.
all: channel

channel:
	@$(SIM) channel_fast --corner tt --out build/make/channel_fast -j 1 | grep -E "conv_gain_db|sum_rel_db|idd_ma|dark_mv|row"
	@$(SIM) channel_slow --corner tt --out build/make/channel_slow -j 1 | grep -E "conv_gain_db|sum_rel_db|idd_ma|dark_mv|row"

# The checks that CI runs.
test: measure-tests signoff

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

# Print the open items whatever the verdict, then keep signoff's exit status.
signoff:
	@mkdir -p build; set -o pipefail; status=0; \
	signoff run $(CONFIG) -j $(JOBS) | tee build/signoff.log || status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
