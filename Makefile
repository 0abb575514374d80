COSIM_DIR := build/rtl
COSIM_LIB := $(COSIM_DIR)/cal_fsm_cosim.so

# vlnggen names the library after its first .v argument, so the wrapper goes first
COSIM_SRC := rtl/cal_fsm_cosim.v rtl/cal_fsm.sv

.PHONY: cosim clean

cosim: $(COSIM_LIB)

# vlnggen exits with status 0 even when Verilator or g++ fails, so the
# library is removed first and checked afterwards.
$(COSIM_LIB): $(COSIM_SRC)
	rm -f $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen $(abspath $(COSIM_SRC))
	test -f $@

clean:
	rm -rf $(COSIM_DIR)
