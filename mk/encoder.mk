# ENCODER CO-SIMULATION LIBRARY
ENCODER_COSIM_DIR := build/cosim
ENCODER_COSIM_LIB := $(ENCODER_COSIM_DIR)/encoder_cosim.so
ENCODER_COSIM_SOURCES := rtl/encoder_cosim.v rtl/encoder.sv

.PHONY: cosim
cosim: $(ENCODER_COSIM_LIB)

# vlnggen names the library after the wrapper, must not see an inputs.h in its folder, and
# exits 0 even when Verilator fails, so the old library is removed first and the new one checked.
$(ENCODER_COSIM_LIB): $(ENCODER_COSIM_SOURCES) mk/encoder.mk
	rm -rf $@ $(ENCODER_COSIM_DIR)/encoder_cosim_obj_dir
	mkdir -p $(ENCODER_COSIM_DIR)
	cd $(ENCODER_COSIM_DIR) && ngspice vlnggen -- -j 1 --top-module encoder_cosim $(addprefix ../../,$(ENCODER_COSIM_SOURCES))
	test -f $@
