PYTHON ?= python3
CONFIG := signoff/runeye.toml

COSIM_DIR := build/rtl
COSIM_LIB := $(COSIM_DIR)/cal_fsm_cosim.so

# vlnggen names the library after its first .v argument, so the wrapper goes first
COSIM_SRC := rtl/cal_fsm_cosim.v rtl/cal_fsm.sv

.PHONY: setup cosim test eye plots signoff review clean

setup: cosim
	$(PYTHON) -m pip install --quiet -r requirements.txt

cosim: $(COSIM_LIB)

# vlnggen exits with status 0 even when Verilator or g++ fails, so the
# library is removed first and checked afterwards.
$(COSIM_LIB): $(COSIM_SRC)
	rm -f $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen $(abspath $(COSIM_SRC))
	test -f $@

test: setup
	$(PYTHON) -m pytest

# MAIN JOB: the whole front end calibrating and taking PRBS7 at the typical corner
eye: setup layout
	signoff sim $(CONFIG) eye --corner tt
	signoff sim $(CONFIG) ac --corner tt
	$(PYTHON) benches/plot.py build/plots

# refresh the committed plots from the runs above
plots: eye
	cp build/plots/eye_tt.png build/plots/ac_tt.png doc/img/

signoff: setup layout model
	for block in $(DRAWN); do signoff run signoff/$$block.toml || exit 1; done
	signoff run $(CONFIG)

# DESIGN REVIEW RUNS: rounding either side of a fine threshold (0.25 uA) and of a coarse one
# (1 uA), headroom at every corner, noise by source at tt and ff_hot
review: setup layout
	mkdir -p build/review
	signoff sim $(CONFIG) cal --corner tt,ss_cold --samples 0 --at input_ua=0.2,0.3,0.7,1.3 -j 4 \
	  --out build/review/rounding > build/review/rounding.log 2>&1 || { cat build/review/rounding.log; exit 1; }
	grep '^cal ' build/review/rounding.log
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  signoff sim $(CONFIG) ac --corner $$corner | head -n 1; done | tee build/review/headroom.log
	for corner in tt ff_hot; do \
	  signoff sim $(CONFIG) noise --corner $$corner | head -n 1; \
	  cat build/signoff/runeye.sim.noise/spec/noise/$$corner/post.log; done | tee build/review/noise.log

clean:
	rm -rf build

# DRAWN BLOCKS: the GDS of each from the kit's device generators, and pictures of them
.PHONY: layout layout-png layout-caps

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := rgc_core $(filter gain_stage comparator dac bias,$(basename $(notdir $(wildcard layout/*.tcl))))

# Magic exits with status 0 after a script error, so the GDS is removed first and checked afterwards.
layout: $(addprefix layout-,$(DRAWN))

layout-%:
	mkdir -p build/layout
	rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	test -s build/layout/$*.gds || { tail -n 20 build/layout/$*.log; exit 1; }
	grep '^$*:' build/layout/$*.log

# Magic's antenna check with the kit's rules, which signoff's drc leaves out. A planted
# long gate poly must fail it, so that a check that finds nothing is known to look.
.PHONY: antenna
antenna: layout
	mkdir -p build/antenna
	for cell in $(DRAWN); do \
	  ANTENNA_CELL=$$cell ANTENNA_GDS=build/layout/$$cell.gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/antenna.tcl \
	    < /dev/null > build/antenna/$$cell.log 2>&1; \
	  grep -q "^$$cell: antenna violations 0$$" build/antenna/$$cell.log || { tail -n 5 build/antenna/$$cell.log; exit 1; }; \
	  grep "^$$cell: antenna violations" build/antenna/$$cell.log; \
	done
	ANTENNA_CELL=antenna_long_gate_poly ANTENNA_SCRIPT=$(CURDIR)/tests/cases/antenna_long_gate_poly.tcl \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/antenna.tcl < /dev/null > build/antenna/planted.log 2>&1
	grep -E "^antenna_long_gate_poly: antenna violations [1-9]" build/antenna/planted.log || { tail -n 5 build/antenna/planted.log; exit 1; }

layout-png: layout
	klayout -zz -rd cells="$(DRAWN)" -r layout/render_png.py

# wiring capacitance of each signal and replica twin net, from signoff's extraction
layout-caps: layout
	signoff extract signoff/rgc_core.toml rgc_core
	$(PYTHON) layout/net_capacitance.py build/extracted/rgc_core.spice

# BLOCK BENCHES, CROSSINGS AND TRIM RANGE: outside CI, each run's log under build/
# A failed run prints its log and stops the target.
.PHONY: blocks crossings range
BLOCKS := benches/blocks/blocks.toml
CROSSINGS := benches/crossings.toml
RANGE := benches/range.toml

blocks: setup
	mkdir -p build/blocks
	signoff sim $(BLOCKS) comparator dac core_op limiting los_detector -j 2 --out build/blocks/nominal > build/blocks/nominal.log 2>&1 \
	  || { cat build/blocks/nominal.log; exit 1; }
	signoff sim $(BLOCKS) comparator --corner tt,ss_cold --samples 40 -j 2 --out build/blocks/comparator \
	  > build/blocks/comparator.log 2>&1 || { cat build/blocks/comparator.log; exit 1; }
	signoff sim $(BLOCKS) dac --corner tt,ss_cold --samples 20 -j 2 --out build/blocks/dac \
	  > build/blocks/dac.log 2>&1 || { cat build/blocks/dac.log; exit 1; }
	for corner in tt ss_cold; do \
	  $(PYTHON) benches/blocks/summarize.py build/blocks/comparator/spec/comparator $$corner --least 40 || exit 1; \
	  $(PYTHON) benches/blocks/summarize.py build/blocks/dac/spec/dac $$corner --least 20 || exit 1; \
	done > build/blocks/summary.log
	cat build/blocks/nominal.log build/blocks/summary.log

crossings: setup layout
	mkdir -p build/crossings
	signoff sim $(CROSSINGS) ac noise loop cal comparator dac -j 3 --out build/crossings/sim \
	  > build/crossings/run.log 2>&1 || { cat build/crossings/run.log; exit 1; }
	cat build/crossings/run.log

range: setup layout
	mkdir -p build/range
	signoff sim $(RANGE) cal --corner tt,ss_cold,ff_hot --samples 0 --at input_ua=-50,-25,25,50 -j 3 \
	  --out build/range/sim > build/range/run.log 2>&1 || { cat build/range/run.log; exit 1; }
	cat build/range/run.log

# VERILOG-A MODEL
.PHONY: model model-prbs fault-model
MODEL_DIR := build/model
MODEL_OSDI := $(MODEL_DIR)/runeye_fe.osdi

# The old library is removed first and the new one checked afterwards, so a failed compile fails the target.
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/runeye_fe.va
	rm -f $@
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@
	test -f $@

# LONG RECORDS: PRBS7 through the model fitted at each extreme corner, outside CI
model-prbs: setup layout model
	for corner in ss_cold ff_hot; do \
	  rm -rf $(MODEL_DIR)/fit_$$corner; \
	  signoff sim $(CONFIG) model --corner $$corner --out $(MODEL_DIR)/fit_$$corner \
	    > $(MODEL_DIR)/fit_$$corner.log 2>&1 || { cat $(MODEL_DIR)/fit_$$corner.log; exit 1; }; \
	  $(PYTHON) benches/model_prbs.py $$corner $(MODEL_DIR)/fit_$$corner/spec/model/$$corner/model_parameters.txt \
	    $(MODEL_DIR)/prbs_$$corner.txt || exit 1; \
	done

# PLANTED CORE FAULT IN THE MODEL: the model bench at tt on a copy of the project with the
# rd_drawn_at_sink_length patch, beside the same bench on the project itself
FAULT_DIR := $(MODEL_DIR)/fault

fault-model: setup layout model
	rm -rf $(FAULT_DIR)
	mkdir -p $(FAULT_DIR)/copy
	git ls-files -z | xargs -0 tar -cf - | tar -xf - -C $(FAULT_DIR)/copy
	patch -d $(FAULT_DIR)/copy -p1 -s < tests/faults/rd_drawn_at_sink_length.patch
	$(MAKE) -C $(FAULT_DIR)/copy layout model > $(FAULT_DIR)/build.log 2>&1 || { cat $(FAULT_DIR)/build.log; exit 1; }
	cd $(FAULT_DIR)/copy && signoff sim signoff/runeye.toml model --corner tt > ../faulty.log 2>&1 || { cat ../faulty.log; exit 1; }
	signoff sim $(CONFIG) model --corner tt --out $(FAULT_DIR)/clean > $(FAULT_DIR)/clean.log 2>&1 || { cat $(FAULT_DIR)/clean.log; exit 1; }
	grep -h '^model tt' $(FAULT_DIR)/clean.log $(FAULT_DIR)/faulty.log

# LOGIC AND FLOW: the FSM bench and reset test in Icarus, and the FSM through the stock OpenROAD flow
.PHONY: logic flow

logic:
	$(PYTHON) benches/logic.py --out build/logic

flow:
	$(PYTHON) benches/flow.py --out build/flow

# DATASHEET
# The DC transfer and noise density runs at the five corners, then the plots, which also
# read the sign-off run that `make signoff` leaves in build/signoff/runeye.
.PHONY: datasheet
DATASHEET := benches/datasheet.toml

datasheet: setup layout
	mkdir -p build/datasheet
	signoff sim $(DATASHEET) transfer density --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/datasheet/sim \
	  > build/datasheet/run.log 2>&1 || { cat build/datasheet/run.log; exit 1; }
	cat build/datasheet/run.log
	$(PYTHON) doc/plot_datasheet.py build/signoff/runeye --datasheet build/datasheet/sim --out doc/img
	$(PYTHON) doc/device_area.py

# SUPPLY REJECTION: vdd and pd_return to the differential output at the five corners, then
# fixed-seed mismatch samples at tt, with the drawn core extracted
.PHONY: psrr

psrr: layout
	mkdir -p build/psrr
	signoff sim $(DATASHEET) psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/psrr/corners \
	  > build/psrr/corners.log 2>&1 || { cat build/psrr/corners.log; exit 1; }
	signoff sim $(DATASHEET) psrr --corner tt --samples 10 -j 2 --out build/psrr/mismatch \
	  > build/psrr/mismatch.log 2>&1 || { cat build/psrr/mismatch.log; exit 1; }
	cat build/psrr/corners.log build/psrr/mismatch.log
