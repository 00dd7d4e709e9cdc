# gophase build and checks
SHELL := /bin/bash

CONFIG := signoff/gophase.toml
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
SIM := signoff sim $(CONFIG)
JOBS ?= $(shell nproc)

.PHONY: all channel test measure-tests signoff pending clean layout layout-plot extract offset-100 layout-symmetry crossings waveform powerup plots gnuplot-tool sweep area bench-cost column-slow column-ss-hot column-overrange column-open-phase psrr ambient

# Run the whole channel at tt in both ranges and print the conversion gains.
all: channel

channel: extract
	@mkdir -p build/make; set -o pipefail; \
	for range in fast slow; do \
	    echo "make: running channel_$$range at tt"; \
	    $(SIM) channel_$$range --corner tt --out build/make/channel_$$range -j 1 > build/make/channel_$$range.log \
	        || { tail -20 build/make/channel_$$range.log; echo "make: channel_$$range failed"; exit 1; }; \
	    grep -E "^row|conv_gain_db" build/make/channel_$$range.log | grep -E "^row (conv_gain|sum_freq|idd)"; \
	    grep -q "^row conv_gain_$${range}_tt, met" build/make/channel_$$range.log \
	        || { echo "make: channel_$$range printed no conversion gain within its window"; exit 1; }; \
	    echo "make: channel_$$range done"; \
	done

# The checks that CI runs.
test: measure-tests extract signoff bench-cost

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
	tclsh tests/measure/bq_step_measure.tcl
	tclsh tests/measure/headroom_measure.tcl
	tclsh tests/measure/recovery_measure.tcl
	tclsh tests/measure/column_measure.tcl
	tclsh tests/measure/powerup_measure.tcl
	tclsh tests/measure/psrr_measure.tcl
	tclsh tests/measure/ambient_measure.tcl
	tclsh tests/layout/merge_fingers_test.tcl
	tclsh tests/layout/symmetry_test.tcl
	tclsh tests/plots/conv_gain_data_test.tcl
	tclsh tests/model/extract_test.tcl
	tclsh tests/model/model_test.tcl
	tclsh tests/model/step_measure_test.tcl
	tclsh tests/doc/area_test.tcl
	tclsh tests/doc/bench_cost_test.tcl
	tclsh tests/doc/ambient_limit_test.tcl
	tclsh tests/crossings/table_test.tcl

# Run every configuration, print the open items whatever the verdict, then fail if any run failed.
signoff:
	@mkdir -p build; set -o pipefail; status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "---- signoff run $$config ----"; \
	    signoff run $$config -j $(JOBS) | tee build/signoff.$$name.log || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# Print each bench's run time from the run folders of the last whole signoff run.
bench-cost:
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "---- bench run times, $$name ----"; \
	    tclsh doc/bench_cost.tcl build/signoff/$$name/spec tt ff_cold || exit 1; \
	done

# Extract the drawn cells, and fold the OTA's and TIA core's fingers back into nf devices for the
# benches. The TIA core's devices take their schematic names, which the headroom bench probes, and
# the capacitor array's switches are single fingers.
extract: layout
	signoff extract signoff/bq_ota.toml bq_ota
	tclsh layout/merge_fingers.tcl build/extracted/bq_ota.spice build/merged/bq_ota.spice
	signoff extract signoff/tia.toml tia_core tia_feedback
	tclsh layout/merge_fingers.tcl build/extracted/tia_core.spice build/merged/tia_core.spice cells/tia_core.spice
	signoff extract signoff/bq_array.toml bq_array

# Run the dark channel with 100 mismatch samples at ss_cold, the worst corner of the 10-sample
# rows, in both ranges, and print the mean and 3 sigma (outside CI).
offset-100: extract
	@mkdir -p build; set -o pipefail; \
	$(SIM) channel_dark_fast channel_dark_slow --corner ss_cold --samples 100 -j $(JOBS) --out build/offset100 \
	    | tee build/offset100.log | grep -E "^row"

# Draw bq_ota, the TIA's core and feedback network and bq_array with the kit's device generators
# and write their GDS.
layout:
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/bq_ota.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tia.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/bq_array.tcl

# Print the extracted capacitance of each p/n pair of the drawn cells' nets and fail beyond 3%.
ARRAY_PAIRS := x1p x1n x2p x2n v1p v1n outp outn inp inn xgin_gtp xgin_gtn xgin_gbp xgin_gbn \
	atp atn abp abn ctp ctn cbp cbn
layout-symmetry: extract
	tclsh layout/symmetry.tcl build/extracted/bq_ota.spice
	tclsh layout/symmetry.tcl build/extracted/tia_core.spice "inp inn outp outn foldp foldn"
	tclsh layout/symmetry.tcl build/extracted/tia_feedback.spice "pd pdd outp outn"
	tclsh layout/symmetry.tcl build/extracted/bq_array.spice "$(ARRAY_PAIRS)"

# Plot the drawn cells into doc/, the TIA's core and feedback network side by side.
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/bq_ota.gds doc/bq_ota_layout.png
	$(PYTHON_EXE) layout/plot.py build/gds/tia_core.gds,build/gds/tia_feedback.gds doc/tia_layout.png
	$(PYTHON_EXE) layout/plot.py build/gds/bq_array.gds doc/bq_array_layout.png

# Run each block's shortest bench at the crossings of the specification's ranges (outside CI).
crossings: extract
	@mkdir -p build; set -o pipefail; status=0; \
	signoff run crossings/crossings.toml -j $(JOBS) --out build/crossings | tee build/crossings.log || status=$$?; \
	echo "---- figures at each crossing ----"; \
	tclsh crossings/table.tcl build/crossings/spec/values.csv || status=1; \
	exit $$status

# Run the column outside CI with two mismatch draws: the slow range at tt, the fast range at
# ss_hot and the aggressor at a 10 uA overrange at tt.
COLUMN ?= build/column
column-slow column-ss-hot column-overrange: extract
	@mkdir -p $(COLUMN); set -o pipefail; \
	case $@ in \
	    column-slow) bench=column_slow; corner=tt ;; \
	    column-ss-hot) bench=column_fast; corner=ss_hot ;; \
	    column-overrange) bench=column_overrange; corner=tt ;; \
	esac; \
	signoff sim doc/column.toml $$bench --corner $$corner -j 2 --out $(COLUMN)/$@ | tee $(COLUMN)/$@.log \
	    | grep -E "^(row|$$bench)"; \
	grep -q "xtalk_worst_db=\|recovery_worst_us=" $(COLUMN)/$@.log \
	    || { echo "make: $@ printed no cross-talk or recovery figure"; exit 1; }

# Run the column with victim 3's phase line open, in a patched copy of the tree, and fail unless
# the column rows fail on it.
column-open-phase: extract
	@rm -rf $(COLUMN)/open_phase; mkdir -p $(COLUMN)/open_phase/build; set -o pipefail; \
	git ls-files | tar -cf - -T - | tar -xf - -C $(COLUMN)/open_phase; \
	cp -r build/gds build/merged $(COLUMN)/open_phase/build/; \
	cd $(COLUMN)/open_phase && patch -p1 < tests/faults/column_phase_open.patch || exit 1; \
	signoff sim signoff/gophase.toml column_fast --corner tt -j 2 --out run | tee ../open_phase.log | grep -E "^row"; \
	grep -qE "^column_fast tt mismatch: .*gain1_db=" ../open_phase.log && ! grep -q "had not finished" ../open_phase.log \
	    || { echo "make: the open phase line run did not finish with figures"; exit 1; }; \
	if grep -qE "^row column_(xtalk|gain_3), met" ../open_phase.log; then \
	    echo "make: a column row was met with victim 3's phase line open"; exit 1; \
	fi; \
	grep -qE "^row column_xtalk" ../open_phase.log && grep -qE "^row column_gain_3" ../open_phase.log \
	    || { echo "make: the open phase line run printed no column rows"; exit 1; }; \
	echo "make: the column rows fail with victim 3's phase line open"

# Run the channel over the dark-to-5 uA step at tt in both ranges and keep its output (outside CI).
WAVEFORM ?= build/waveform
waveform: extract
	rm -rf $(WAVEFORM)/spec $(WAVEFORM)/fast.dat $(WAVEFORM)/slow.dat
	signoff sim doc/datasheet.toml output_fast output_slow --corner tt -j 2 --out $(WAVEFORM)
	cp $(WAVEFORM)/spec/output_fast/tt/output.dat $(WAVEFORM)/fast.dat
	cp $(WAVEFORM)/spec/output_slow/tt/output.dat $(WAVEFORM)/slow.dat

# Run the channel from a 1 us and a 1 ms supply ramp at tt and ss_cold in both ranges and print
# its power-up figures (outside CI). Every run must print every figure.
POWERUP ?= build/powerup
POWERUP_FIGURES := ramp_us powerup_us after_ramp_us settled_mv vcm_out_us vocm_tia_us bias_us
powerup: extract
	@mkdir -p $(POWERUP); set -o pipefail; \
	signoff sim doc/datasheet.toml powerup_fast powerup_slow --corner tt,ss_cold --at tramp=1u,1m \
	    -j $(JOBS) --out $(POWERUP)/run | tee $(POWERUP)/run.log || exit 1; \
	for figure in $(POWERUP_FIGURES); do \
	    count=$$(grep -cE "^powerup_(fast|slow) .*[:,] $$figure=[-+.0-9]" $(POWERUP)/run.log); \
	    [ "$$count" -eq 8 ] || { echo "make: $$figure was printed by $$count of the 8 power-up runs"; exit 1; }; \
	done; \
	echo "make: every power-up run printed its figures"

# Run the channel with a 50 mV sine on vdd at fc, twice fc and fclk/100 at tt and ss_hot in both
# ranges and print the output change referred to the input (outside CI). Every run must print
# every figure.
PSRR ?= build/psrr
PSRR_FIGURES := psrr_fc_na psrr_fc_db psrr_fc_phase_deg psrr_2fc_na psrr_2fc_db psrr_2fc_phase_deg \
	psrr_f0_na psrr_f0_db conv_gain_db quiet_drift_na
psrr: extract
	@mkdir -p $(PSRR); set -o pipefail; \
	signoff sim doc/datasheet.toml psrr_fast psrr_slow --corner tt,ss_hot -j $(JOBS) --out $(PSRR)/run \
	    | tee $(PSRR)/run.log || exit 1; \
	for figure in $(PSRR_FIGURES); do \
	    count=$$(grep -cE "^psrr_(fast|slow) .*[:,] $$figure=[-+.0-9]" $(PSRR)/run.log); \
	    [ "$$count" -eq 4 ] || { echo "make: $$figure was printed by $$count of the 4 supply rejection runs"; exit 1; }; \
	done; \
	echo "make: every supply rejection run printed its figures"

# Sweep an ambient DC photocurrent under the 0.5 uA tone at tt and ss_cold in both ranges, and print
# the current at which the gain moves by 1 dB or a saturation margin reaches zero (outside CI).
AMBIENT ?= build/ambient
# The sweep stops at 12 uA. Further out the mixer output is clipped, the baseband can fall below the
# ambient level and that run prints no gain, and signoff then leaves the whole row out of values.csv.
AMBIENT_DC ?= 0,2u,4u,6u,8u,10u,12u
ambient: extract
	@mkdir -p $(AMBIENT); set -o pipefail; \
	for range in fast slow; do \
	    speed=$$([ $$range = fast ] && echo 1 || echo 0); \
	    echo "make: sweeping the ambient DC in the $$range range"; \
	    signoff sim doc/datasheet.toml ambient_$$range ambient_headroom --corner tt,ss_cold \
	        --at idc=$(AMBIENT_DC) --at speed=$$speed -j $(JOBS) --out $(AMBIENT)/$$range \
	        > $(AMBIENT)/$$range.log || { tail -20 $(AMBIENT)/$$range.log; exit 1; }; \
	done; \
	status=0; \
	for range in fast slow; do \
	    tclsh doc/ambient_limit.tcl $(AMBIENT)/$$range/spec/values.csv $$range || status=1; \
	done; \
	exit $$status

# Estimate the channel's area from its device areas and the drawn bq_ota of the last whole run.
area:
	tclsh doc/area.tcl build/signoff/bq_ota/report.json cells/*.spice

# Sweep the tone's offset from the reference on the model at tt in both ranges, print the
# response and plot it (outside CI).
sweep: extract
	rm -rf build/sweep
	signoff sim doc/datasheet.toml sweep --corner tt -j 1 --out build/sweep/run
	cp build/sweep/run/spec/sweep/tt/fast.dat build/sweep/run/spec/sweep/tt/slow.dat build/sweep/
	@for range in fast slow; do echo "---- $$range range ----"; cat build/sweep/$$range.dat; done
	$(MAKE) $(PLOTS)/carrier_offset.png

# Draw the datasheet plots into doc/ from a whole signoff run, make waveform and the carrier sweep.
# A missing input stops make with "No rule to make target", so no plot is drawn without its data.
VALUES ?= build/signoff/gophase/spec/values.csv
SWEEP ?= build/sweep
PLOTS ?= doc
PLOTDATA ?= build/plots
plots: $(PLOTS)/conv_gain_corners.png $(PLOTS)/output_5ua.png $(PLOTS)/carrier_offset.png

gnuplot-tool:
	@command -v gnuplot >/dev/null || { apt-get update && apt-get install -y gnuplot-nox; }

$(PLOTS)/conv_gain_corners.png: $(VALUES) doc/conv_gain_data.tcl doc/conv_gain_corners.gp | gnuplot-tool
	@mkdir -p $(PLOTDATA) $(PLOTS)
	tclsh doc/conv_gain_data.tcl $(VALUES) $(PLOTDATA)/conv_gain.dat
	gnuplot -e "data = '$(PLOTDATA)/conv_gain.dat'; output = '$@'" doc/conv_gain_corners.gp || { rm -f $@; exit 1; }

$(PLOTS)/output_5ua.png: $(WAVEFORM)/fast.dat $(WAVEFORM)/slow.dat doc/output_5ua.gp | gnuplot-tool
	@mkdir -p $(PLOTS)
	gnuplot -e "fast = '$(WAVEFORM)/fast.dat'; slow = '$(WAVEFORM)/slow.dat'; output = '$@'" doc/output_5ua.gp || { rm -f $@; exit 1; }

$(PLOTS)/carrier_offset.png: $(SWEEP)/fast.dat $(SWEEP)/slow.dat doc/carrier_offset.gp | gnuplot-tool
	@mkdir -p $(PLOTS)
	gnuplot -e "fast = '$(SWEEP)/fast.dat'; slow = '$(SWEEP)/slow.dat'; output = '$@'" doc/carrier_offset.gp || { rm -f $@; exit 1; }

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
