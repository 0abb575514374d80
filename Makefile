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
eye: setup
	signoff sim $(CONFIG) eye --corner tt
	signoff sim $(CONFIG) ac --corner tt
	$(PYTHON) benches/plot.py build/plots

# refresh the committed plots from the runs above
plots: eye
	cp build/plots/eye_tt.png build/plots/ac_tt.png doc/img/

signoff: setup
	signoff run $(CONFIG)

# DESIGN REVIEW RUNS: rounding either side of half a step, headroom at every corner,
# noise by source at tt and ff_hot
review: setup
	mkdir -p build/review
	for corner in tt ss_cold; do for input in 0.7 1.3; do \
	  signoff sim $(CONFIG) cal --corner $$corner --samples 0 --at input_ua=$$input | head -n 1; done; done \
	  | tee build/review/rounding.log
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  signoff sim $(CONFIG) ac --corner $$corner | head -n 1; done | tee build/review/headroom.log
	for corner in tt ff_hot; do \
	  signoff sim $(CONFIG) noise --corner $$corner | head -n 1; \
	  cat build/signoff/runeye.sim.noise/spec/noise/$$corner/post.log; done | tee build/review/noise.log

clean:
	rm -rf build
