# lulsar build

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/lulsar_sar_cosim.so
SAR_RTL   := rtl/lulsar_sar_cosim.sv rtl/lulsar_sar.sv rtl/lulsar_clock_gate.sv
TYPICAL_RUN := build/signoff/lulsar.sim.adc_dc/spec/adc_dc/tt_1p20_27

.PHONY: all cosim model cdac check-cdac pytest signoff test codes clean

all: cosim model check-cdac

cosim: $(COSIM_LIB)

# Build the d_cosim library
# vlnggen only takes its output name from a .v source, so with SystemVerilog
# it writes a bare ".so" that is renamed here. It also exits 0 when Verilator
# fails, so the rename doubles as the check that a library was built.
$(COSIM_LIB): $(SAR_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module lulsar_sar_cosim $(abspath $(SAR_RTL)) </dev/null
	mv $(COSIM_DIR)/.so $@

# Build the model testbench
# Verilator runs the 80000 conversions of a model run in about a second, where
# Icarus takes half a minute.
MODEL_DIR := build/model
MODEL_BIN := $(MODEL_DIR)/model_tb
MODEL_SRC := benches/model_tb.sv model/lulsar_model.sv $(filter-out rtl/lulsar_sar_cosim.sv,$(SAR_RTL))

model: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_SRC)
	rm -rf $(MODEL_DIR)
	mkdir -p $(MODEL_DIR)
	verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style \
	    --top-module model_tb -Mdir $(MODEL_DIR)/obj -o ../model_tb $(MODEL_SRC) >$(MODEL_DIR)/build.log 2>&1 \
	    || { tail -40 $(MODEL_DIR)/build.log; exit 1; }
	@echo "built $@"

# Regenerate the capacitor array
cdac:
	python3 scripts/gen_cdac.py -o spice/lulsar_cdac.sp

# Check the committed array against its generator
check-cdac:
	python3 scripts/gen_cdac.py | diff -u spice/lulsar_cdac.sp - && echo "spice/lulsar_cdac.sp matches its generator"

# Draw the comparator, the capacitor array and the bottom-plate drivers
# Each cell comes from its own script, layout/draw_<name>.py.
LAYOUT_CELLS := lulsar_comparator lulsar_cdac lulsar_dac_driver

.PHONY: layout
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/lulsar_%.gds: layout/draw_%.py
	python3 layout/draw_$*.py -o $@

pytest: cosim model
	python3 -m pytest -q tests

# Run every sign-off configuration whole
# The drawn blocks' configurations (DRC on one thread, LVS, extraction, their
# benches and layout faults) run one after another on one worker beside the
# converter's, which takes a worker for every core.
JOBS := $(shell nproc)
BLOCK_CONFIGS := signoff/lulsar_comparator.toml signoff/lulsar_cdac.toml signoff/lulsar_dac_driver.toml

signoff: cosim model check-cdac layout
	@mkdir -p build
	@echo "== signoff run $(BLOCK_CONFIGS), beside the converter"
	@status=0; rm -f build/signoff-blocks.failed; \
	( for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config -j 1 > build/signoff-$$name.log 2>&1 || echo $$config >> build/signoff-blocks.failed; \
	  done ) & blocks=$$!; \
	echo "== signoff run signoff/lulsar.toml"; \
	signoff run signoff/lulsar.toml -j $(JOBS) || status=1; \
	wait $$blocks; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat build/signoff-$$name.log; \
	done; \
	if [ -e build/signoff-blocks.failed ]; then status=1; fi; \
	exit $$status

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# Convert the 16 DC inputs at typical and print the codes
# The benches simulate the drawn cells, so their layouts are drawn first.
codes: cosim layout
	signoff sim signoff/lulsar.toml adc_dc --corner tt_1p20_27
	SIGNOFF_DIR=$(TYPICAL_RUN) SIGNOFF_VDD=1.2 python3 -m lulsar.dcfit

clean:
	rm -rf build

# Run the shortest benches at the crossings of the ranges, outside CI
# Each bench runs on at most two cores, cheapest first, so adc_dc comes last.
# A bench that misses a limit does not stop the ones after it.
CROSSINGS_CONFIG  := crossings/lulsar_crossings.toml
CROSSINGS_BENCHES := comp_speed comp_trim switch_sfdr adc_sine adc_dc

.PHONY: crossings
crossings: cosim
	@status=0; for bench in $(CROSSINGS_BENCHES); do \
	    echo "== crossings: $$bench"; \
	    signoff sim $(CROSSINGS_CONFIG) $$bench -j 2 --out build/crossings/$$bench || status=1; \
	done; exit $$status

# Convert 66 samples of a coherent 1.9 Vpp sine on the transistor converter
# at each corner, one core a corner, and write doc/sine_record.md, outside CI
# A run takes about 65 CPU-minutes, and about two CPU-hours at tt_1p20_27 with
# its 0.5 ns step. A corner that stops still gets its row.
SINE_CORNERS := tt_1p20_27 ss_1p08_m10 ff_1p32_70

.PHONY: sine-record
sine-record: cosim layout
	@mkdir -p build/sine-record
	@for corner in $(SINE_CORNERS); do \
	    signoff sim records/lulsar_sine.toml adc_sine --corner $$corner -j 1 \
	        --out build/sine-record/$$corner > build/sine-record-$$corner.log 2>&1 & \
	done; wait
	python3 scripts/sine_record.py $(SINE_CORNERS:%=build/sine-record/%) -o doc/sine_record.md

# Plot the datasheet's curves and write the long model records from the last
# sign-off run, outside CI
.PHONY: datasheet model-records
datasheet:
	python3 scripts/plot_datasheet.py build/signoff/lulsar/spec -o doc
	python3 layout/plot_layout.py build/layout/lulsar_comparator.gds -o doc/comparator_layout.png
	python3 layout/plot_layout.py build/layout/lulsar_cdac.gds -o doc/cdac_layout.png --width 450
	python3 layout/plot_layout.py build/layout/lulsar_dac_driver.gds -o doc/dac_driver_layout.png

model-records: model
	python3 scripts/model_records.py build/signoff/lulsar/spec -o doc/model_records.md
