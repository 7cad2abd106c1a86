ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build
COSIM_DIR := $(BUILD)/cosim

DESIGN := $(ROOT)/rtl/sar_logic.sv
CLOCK_GATE_MODEL := $(ROOT)/rtl/sim/sg13g2_lgcp_1.v

# vlnggen names the library after the first .v file it is given
COSIM_SOURCES := $(ROOT)/rtl/sar_cosim.v $(DESIGN) $(CLOCK_GATE_MODEL)
COSIM_LIBRARY := $(COSIM_DIR)/sar_cosim.so

# the real-number model in closed loop with the logic
MODEL_DIR := $(BUILD)/model
MODEL_BENCH := $(MODEL_DIR)/model_bench
MODEL_SOURCES := $(ROOT)/model/model_bench.sv $(ROOT)/model/adc_model.sv $(DESIGN) $(CLOCK_GATE_MODEL)
VERILATOR_LINT := -Wall -Wno-DECLFILENAME -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-UNUSEDSIGNAL -Wno-ZERODLY -Wno-SYNCASYNCNET

.PHONY: all cosim model cdac layout layout-rules test test-python logic flow test-cosim signoff sine crossings mismatch datasheet sfdr-sources clean

all: cosim model cdac layout

# what CI runs: the build, the own tests, then the whole sign-off of every configuration
test: all test-python test-cosim layout-rules signoff

cdac: $(ROOT)/cells/cdac.sp

$(ROOT)/cells/cdac.sp: $(ROOT)/cells/cdac.py
	python3 $<

# drawn cells: layout/CELL.py writes build/gds/CELL.gds and its picture in doc/; klayout finds
# the kit's pcells through KLAYOUT_PATH
LAYOUT_CELLS := comparator cdac cdac_driver
LAYOUT_GDS := $(foreach cell,$(LAYOUT_CELLS),$(BUILD)/gds/$(cell).gds)

layout: $(LAYOUT_GDS)

# one cell alone, for example make -B layout-comparator
layout-%: $(BUILD)/gds/%.gds
	@true

# The kit's pcell library writes its preprocessed modules under fixed names in the temporary
# folder, so two klayout runs at once (the planted faults build in parallel) overwrite and delete
# each other's files. Each run gets a folder of its own.
$(BUILD)/gds/%.gds: $(ROOT)/layout/%.py $(ROOT)/layout/output.py
	rm -f $@
	scratch=$$(mktemp -d) && cd $(ROOT) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -r layout/$*.py; status=$$?; rm -rf $$scratch; exit $$status
	@test -f $@ || (echo "klayout made no $@"; false)

# the driver script reads the rhigh sizes from the schematic
$(BUILD)/gds/cdac_driver.gds: $(ROOT)/cells/cdac_driver.sp

# LU.b and the wide-line spacing rules, measured by the project's own script
layout-rules: $(LAYOUT_GDS)
	for cell in $(LAYOUT_CELLS); do python3 $(ROOT)/layout/rules.py $(BUILD)/gds/$$cell.gds $$cell || exit 1; done

test-python:
	cd $(ROOT) && python3 -m pytest -q tests

signoff: all
	cd $(ROOT) && for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat $(ROOT)/signoff/pending

# a -1 dBFS sine at typical, with its codes and fit error
sine: all
	cd $(ROOT) && signoff sim --out $(BUILD)/sine signoff/nicmonsar.toml sine --corner tt
	@find $(BUILD)/sine -name post.log | grep -q . || (echo "sine: no post log"; false)
	@find $(BUILD)/sine -name post.log -exec cat {} +

cosim: $(COSIM_LIBRARY)

# ngspice exits 0 when vlnggen fails, so the library is removed first and looked for after
$(COSIM_LIBRARY): $(COSIM_SOURCES)
	mkdir -p $(COSIM_DIR)
	rm -rf $@ $(COSIM_DIR)/sar_cosim_obj_dir
	cd $(COSIM_DIR) && ngspice -b vlnggen $(COSIM_SOURCES) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	@test -f $@ || (cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; false)

model: $(MODEL_BENCH)

$(MODEL_BENCH): $(MODEL_SOURCES)
	rm -rf $(MODEL_DIR)
	mkdir -p $(MODEL_DIR)
	verilator --binary --timing -O2 $(VERILATOR_LINT) --top-module model_bench \
	  -Mdir $(MODEL_DIR)/obj -o ../model_bench $(MODEL_SOURCES) > $(MODEL_DIR)/verilator.log 2>&1 \
	  || (cat $(MODEL_DIR)/verilator.log; false)

# the logic with the real-number model (Verilator), its reset test and its replay (Icarus), and the
# trace that the flow replays into the routed netlist
logic:
	cd $(ROOT) && python3 benches/logic/run.py --trace $(BUILD)/logic/trace.txt

# the stock OpenROAD flow of sar_logic, the recovery bench on its routed netlist, and its figures
flow:
	cd $(ROOT) && python3 flow/run_flow.py

# the deck names the library through ROOT, which signoff fills in for its own runs
test-cosim: $(COSIM_LIBRARY)
	sed 's|\$$ROOT|$(ROOT)|g' $(ROOT)/tests/cases/cosim_order.sp > $(COSIM_DIR)/cosim_order.sp
	cd $(COSIM_DIR) && ngspice -b cosim_order.sp > cosim_order.log 2>&1
	grep -E "^[a-z_0-9]+ +=" $(COSIM_DIR)/cosim_order.log
	grep -Eq "^order_ok += 1" $(COSIM_DIR)/cosim_order.log

# outside CI: each block's shortest bench and dc_transfer at the crossings of the ranges
crossings: all
	mkdir -p $(BUILD)/crossings
	cd $(ROOT) && signoff sim -j 6 --out $(BUILD)/crossings/run characterisation/crossings.toml \
	  settling decision noise droop bootstrap cdac_ratio driver_tau crosstalk powerdown dc_transfer 2>&1 | tee $(BUILD)/crossings/sim.log
	cat $(BUILD)/crossings/run/spec/table.md

# outside CI: offset of each channel over 100 seeds and dc_transfer over 10, at tt
mismatch: all
	cd $(ROOT) && signoff sim -j 6 --samples 100 --corner tt --out $(BUILD)/mismatch/offset signoff/nicmonsar.toml offset
	cd $(ROOT) && signoff sim -j 6 --samples 100 --corner tt --out $(BUILD)/mismatch/offset_channel1 signoff/nicmonsar.toml offset_channel1
	cd $(ROOT) && signoff sim -j 6 --samples 10 --corner tt --out $(BUILD)/mismatch/dc_transfer signoff/nicmonsar.toml dc_transfer
	cd $(ROOT) && python3 -m characterisation.mismatch $(BUILD)/mismatch/offset 100 $(BUILD)/mismatch/dc_transfer 10 \
	  $(BUILD)/mismatch/offset_channel1 100

# doc/datasheet.rst and its plots from a whole sign-off run and the model, for example
# make datasheet RUN=build/signoff/nicmonsar RUN_NAME="the sign-off run of commit abc1234"
RUN ?= $(BUILD)/signoff/nicmonsar
RUN_NAME ?= the sign-off run in $(RUN)

datasheet: model
	cd $(ROOT) && python3 -m characterisation.datasheet $(RUN) "$(RUN_NAME)"

# the model's SFDR with the sampler's bend and the array's ratio errors taken out one at a time, and
# each bit's weight error, from the block parameters of a whole sign-off run
sfdr-sources: model
	cd $(ROOT) && python3 -m characterisation.sfdr_sources $(RUN) tt slow fast

clean:
	rm -rf $(COSIM_DIR) $(MODEL_DIR) $(BUILD)/logic $(BUILD)/flow $(BUILD)/gds
