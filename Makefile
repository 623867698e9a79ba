# moltro build and test

CONFIG := signoff/moltro.toml
BUILD := build
PYTHON ?= python3
CORNERS := tt ss_cold ff_hot ss_cold_lowrc ff_hot_highrc
BLOCK_BENCHES := sensor chain dac dac_temp dac_step switch mirror ring
DRAWN := sensor moltro_core buffer
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk

.PHONY: all test pytest logic synth signoff pending blocks slope_table grid ring_mismatch yield refs startup_refs layout picture drawn crossings ring_table flow flow_picture cosim clean

# Run the whole circuit at tt and show the calibrated clock
all:
	@echo "make: whole circuit at tt (about 75 s of CPU)"
	@mkdir -p $(BUILD)
	signoff sim $(CONFIG) top --corner tt > $(BUILD)/top_tt.log
	@grep -E '^top tt:' $(BUILD)/top_tt.log | tr ',:' '\n\n' | grep -E '^ *(icode|icode_pass1|scode|coarse|probe_count|f_mhz|freq_err_pct|step_pct|power_mw)=' | sed 's/^ *//'

test: pytest logic synth layout signoff pending

pytest:
	@echo "make: measurement tests"
	$(PYTHON) -m pytest -q tests

# Run the calibration logic's testbenches around the ring model and fail on any miss
# RING_TABLE=FILE runs them on another table of the ring model than the committed one.
logic:
	@echo "make: logic testbenches"
	$(PYTHON) tb/logic_bench.py --strict $(if $(RING_TABLE),--ring-table $(RING_TABLE))

# Check that the logic synthesises, with no latch
synth:
	@echo "make: synthesis check of moltro_cal"
	@mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/synth.log -p "read_slang -I rtl rtl/moltro_cal.sv; synth -top moltro_cal; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat"
	@grep -E '^ +[0-9]+ +cells$$' $(BUILD)/logic/synth.log | tail -1 | sed 's/^ */make: moltro_cal: /'

# Sign off every configuration in signoff/
signoff: layout
	@failed=""; for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  signoff run $$config || failed="$$failed $$config"; done; \
	if [ -n "$$failed" ]; then echo "make: not signed off:$$failed"; exit 1; fi

pending:
	@echo "make: open items (signoff/pending)"
	@cat signoff/pending

# Run each block bench at the three corners, outside CI
# The mirror bench reads the V->I's threshold by its device name, which only the schematic keeps.
blocks:
	@mkdir -p $(BUILD)/blocks
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  echo "make: $$bench at $$corner"; \
	  signoff sim $(CONFIG) $$bench --corner $$corner $$(test $$bench = mirror && echo --schematic) > $(BUILD)/blocks/$$bench.$$corner.log || exit 1; \
	  grep -E "^$$bench " $(BUILD)/blocks/$$bench.$$corner.log; \
	done; done

# Draw the sensor, the core and its buffer in Magic: build/layout holds each cell, its devices and
# the core's GDS
layout:
	@echo "make: layout of the drawn core"
	@rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/core.tcl < /dev/null > magic.log 2>&1
	@if grep -q -E '^Error|error' $(BUILD)/layout/magic.log || [ ! -f $(BUILD)/layout/moltro_core.gds ]; then \
	  grep -E 'rror' $(BUILD)/layout/magic.log; echo "make: layout failed, see $(BUILD)/layout/magic.log"; exit 1; fi
	@grep '^layout:' $(BUILD)/layout/magic.log

# Render the core's picture into doc/core.png
picture: layout
	klayout -b -r doc/layout_picture.py

# Run the stock OpenROAD flow on moltro_cal and time it at the slow and fast corners
flow:
	@echo "make: OpenROAD flow of moltro_cal (about 3 minutes on 2 cores)"
	$(PYTHON) flow/flow.py

# Render the routed block's picture into doc/moltro_cal.png
flow_picture:
	klayout -b -r doc/flow_picture.py

# Sign off each drawn cell in its own configuration
drawn: layout
	@failed=""; for cell in $(DRAWN); do echo "make: signoff run signoff/$$cell.toml"; \
	  signoff run signoff/$$cell.toml || failed="$$failed $$cell"; done; \
	if [ -n "$$failed" ]; then echo "make: not signed off:$$failed"; exit 1; fi

# Calibrate mismatch samples of top and drift at the four outer corners and count the misses,
# outside CI (about 130 whole-circuit runs)
YIELD_CORNERS := ss_cold ff_hot ss_cold_lowrc ff_hot_highrc
YIELD_SAMPLES := 16
YIELD_JOBS := 8
yield:
	@mkdir -p $(BUILD)/yield
	@for corner in $(YIELD_CORNERS); do for bench in top drift; do \
	  echo "make: $$bench at $$corner, $(YIELD_SAMPLES) mismatch samples"; \
	  signoff sim $(CONFIG) $$bench --corner $$corner --samples $(YIELD_SAMPLES) -j $(YIELD_JOBS) \
	    --out $(BUILD)/yield/$$bench.$$corner > $(BUILD)/yield/$$bench.$$corner.log || exit 1; \
	done; done
	@for corner in $(YIELD_CORNERS); do \
	  $(PYTHON) model/yield_summary.py --corner $$corner --samples $(YIELD_SAMPLES) \
	    --top $(BUILD)/yield/top.$$corner --drift $(BUILD)/yield/drift.$$corner || exit 1; \
	done

# Measure f's sensitivity to VREF and VCM, and start-up with rising references, outside CI
refs:
	@mkdir -p $(BUILD)/refs
	@for corner in tt ss_cold ff_hot; do \
	  echo "make: refs at $$corner"; \
	  signoff sim $(CONFIG) refs --corner $$corner --out $(BUILD)/refs/$$corner > $(BUILD)/refs/$$corner.log || exit 1; \
	  grep -hE '^refs_' $(BUILD)/refs/$$corner/spec/refs/$$corner/run.log | sed "s/^/$$corner: /"; \
	done

startup_refs:
	@mkdir -p $(BUILD)/startup_refs
	@for corner in tt ss_cold ff_hot; do \
	  echo "make: start-up with rising references at $$corner"; \
	  signoff sim $(CONFIG) startup_refs --corner $$corner --at temp=-40,125 --out $(BUILD)/startup_refs/$$corner \
	    > $(BUILD)/startup_refs/$$corner.log || exit 1; \
	  grep -E '^startup_refs ' $(BUILD)/startup_refs/$$corner.log; \
	done

# Run each block's shortest bench at the range crossings, outside CI
CROSSINGS := ff_hot_lowvdd ff_hot_highrc ss_cold_lowrc ss_hot_lowvdd
CROSSING_BENCHES := sensor dac switch chain pm mirror ring
crossings:
	@mkdir -p $(BUILD)/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  echo "make: $$bench at $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner $$(test $$bench = mirror && echo --schematic) > $(BUILD)/crossings/$$bench.$$corner.log || exit 1; \
	  grep -E "^$$bench " $(BUILD)/crossings/$$bench.$$corner.log; \
	done; done

# Regenerate the slope bounds and their SystemVerilog copy from the slope bench at each corner,
# two corners at a time, outside CI (about 30 minutes)
slope_table:
	@mkdir -p $(BUILD)/slope
	@echo $(CORNERS) | tr ' ' '\n' | xargs -P 2 -I CORNER sh -c \
	  'echo "make: slope bench at CORNER"; \
	   signoff sim $(CONFIG) slope --corner CORNER --out $(BUILD)/slope/CORNER > $(BUILD)/slope/slope.CORNER.log \
	   || { echo "make: slope bench failed at CORNER"; exit 255; }'
	@for corner in $(CORNERS); do grep -E "^slope " $(BUILD)/slope/slope.$$corner.log || exit 1; done
	$(PYTHON) model/slope_table.py $(foreach corner,$(CORNERS),$(BUILD)/slope/slope.$(corner).log) -o benches/slope_table.inc \
	  --sv rtl/moltro_slope_table.svh

# Map the core's frequency over VCTRL and temperature at each corner, outside CI
grid:
	@mkdir -p $(BUILD)/grid
	@for corner in $(CORNERS); do \
	  echo "make: grid at $$corner (about 1 minute)"; \
	  signoff sim $(CONFIG) grid --corner $$corner --out $(BUILD)/grid/$$corner > $(BUILD)/grid/$$corner.log || exit 1; \
	  figures=$$(grep -E '^grid ' $(BUILD)/grid/$$corner.log | tr ',' '\n' | grep -E 'grid_(vctrl|s|step|tc|slope|drift)_'); \
	  test -n "$$figures" || { echo "make: grid at $$corner printed no figures"; exit 1; }; \
	  echo "$$figures" | sed "s/^ */$$corner: /"; \
	done

# Run the ring bench over 16 mismatch samples at each corner and print sigma/mean of f
ring_mismatch:
	@mkdir -p $(BUILD)/ring_mismatch
	@for corner in $(CORNERS); do \
	  echo "make: ring mismatch at $$corner (16 samples, two at a time)"; \
	  signoff sim $(CONFIG) ring --corner $$corner --samples 16 -j 2 --out $(BUILD)/ring_mismatch/$$corner \
	    > $(BUILD)/ring_mismatch/$$corner.log || exit 1; \
	  cat $(BUILD)/ring_mismatch/$$corner/spec/ring/$${corner}_sample_*/run.log | awk -v corner=$$corner \
	    '$$1 == "ring_f_mhz" { n++; s += $$3; q += $$3*$$3 } \
	     END { if (n < 16) { print "make: only " n " samples of ring_f_mhz at " corner; exit 1 } \
	           m = s/n; sd = sqrt((q - n*m*m)/(n - 1)); \
	           printf "%s: ring_f_mhz mean %.2f, sigma %.2f, sigma/mean %.2f %% over %d samples\n", corner, m, sd, 100*sd/m, n }' \
	    || exit 1; \
	done

# Write the model's ring table at tt, 27 C, for the logic's testbench, from a model bench run (about 5 minutes)
ring_table:
	@mkdir -p $(BUILD)
	@echo "make: model bench at tt for the ring table"
	signoff sim $(CONFIG) model --corner tt --out $(BUILD)/model_tt > $(BUILD)/model_tt.log || { tail $(BUILD)/model_tt.log; exit 1; }
	@table=$(BUILD)/model_tt/spec/model/tt/ring_table_27.txt; \
	test -f $$table || { echo "make: the model bench wrote no $$table"; exit 1; }; \
	{ echo "# Copied by 'make ring_table' from the model bench's run at tt; edit model/model_bench.py, not this file"; \
	  cat $$table; } > tests/cases/ring_table_tt.txt
	@echo "make: wrote tests/cases/ring_table_tt.txt"

# Calibrate through the SystemVerilog logic in d_cosim on the transistors, outside CI
# (about 45 minutes of one ngspice thread); COSIM_CORNER names the corner
COSIM_CORNER ?= tt
COSIM_RUN := $(BUILD)/cosim/$(COSIM_CORNER)/spec/cosim/$(COSIM_CORNER)
cosim: layout
	@echo "make: compile moltro_cal for d_cosim"
	@mkdir -p $(BUILD)/cosim
	iverilog -g2012 -Wall -I rtl -s moltro_cal_cosim -o $(BUILD)/cosim/moltro_cal_cosim.vvp rtl/moltro_cal.sv tb/cosim_wrapper.sv
	@echo "make: cosim at $(COSIM_CORNER) (about 45 minutes)"
	signoff sim $(CONFIG) cosim --corner $(COSIM_CORNER) --out $(BUILD)/cosim/$(COSIM_CORNER) \
	  > $(BUILD)/cosim/$(COSIM_CORNER).log || { tail $(BUILD)/cosim/$(COSIM_CORNER).log; exit 1; }
	@test -f $(COSIM_RUN)/post.log || { echo "make: no post.log in $(COSIM_RUN)"; exit 1; }
	@grep -E '^cosim(: |_post.py: )' $(COSIM_RUN)/post.log
	@figures=$$(grep -E '^cosim_[a-z_]+ = ' $(COSIM_RUN)/post.log); \
	test $$(echo "$$figures" | grep -c .) -eq 8 || { echo "make: cosim printed no full set of figures"; exit 1; }; \
	echo "$$figures"

clean:
	rm -rf $(BUILD)
