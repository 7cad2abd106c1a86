ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build
COSIM_DIR := $(BUILD)/cosim
RTL_DIR := $(BUILD)/rtl

DESIGN := $(ROOT)/rtl/sar_logic.sv
CLOCK_GATE_MODEL := $(ROOT)/rtl/sim/sg13g2_lgcp_1.v

# vlnggen names the library after the first .v file it is given
COSIM_SOURCES := $(ROOT)/rtl/sar_cosim.v $(DESIGN) $(CLOCK_GATE_MODEL)
COSIM_LIBRARY := $(COSIM_DIR)/sar_cosim.so

.PHONY: all cosim cdac layout layout-rules test test-python test-rtl test-cosim signoff sine crossings mismatch clean

all: cosim cdac layout

# what CI runs: the build, the own tests, then the whole sign-off of every configuration
test: all test-python test-rtl test-cosim layout-rules signoff

cdac: $(ROOT)/cells/cdac.sp

$(ROOT)/cells/cdac.sp: $(ROOT)/cells/cdac.py
	python3 $<

# the comparator's GDS and picture; klayout finds the kit's pcells through KLAYOUT_PATH
LAYOUT_GDS := $(BUILD)/gds/comparator.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): $(ROOT)/layout/comparator.py
	rm -f $@
	cd $(ROOT) && KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/comparator.py
	@test -f $@ || (echo "klayout made no $@"; false)

# LU.b and the wide-line spacing rules, measured by the project's own script
layout-rules: $(LAYOUT_GDS)
	python3 $(ROOT)/layout/rules.py $(LAYOUT_GDS) comparator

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

test-rtl:
	mkdir -p $(RTL_DIR)
	iverilog -g2012 -o $(RTL_DIR)/tb_sar_logic.vvp -s tb_sar_logic \
	  $(ROOT)/tests/rtl/tb_sar_logic.sv $(DESIGN) $(CLOCK_GATE_MODEL)
	cd $(RTL_DIR) && vvp -n tb_sar_logic.vvp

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
	  settling decision noise droop bootstrap dc_transfer 2>&1 | tee $(BUILD)/crossings/sim.log
	cat $(BUILD)/crossings/run/spec/table.md

# outside CI: offset over 100 seeds and dc_transfer over 10, at tt
mismatch: all
	cd $(ROOT) && signoff sim -j 6 --samples 100 --corner tt --out $(BUILD)/mismatch/offset signoff/nicmonsar.toml offset
	cd $(ROOT) && signoff sim -j 6 --samples 10 --corner tt --out $(BUILD)/mismatch/dc_transfer signoff/nicmonsar.toml dc_transfer
	cd $(ROOT) && python3 -m characterisation.mismatch $(BUILD)/mismatch/offset 100 $(BUILD)/mismatch/dc_transfer 10

clean:
	rm -rf $(COSIM_DIR) $(RTL_DIR) $(BUILD)/gds
