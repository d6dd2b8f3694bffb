# hipsi build

VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
RTL     := rtl/hipsi_ctrl_cosim.sv rtl/hipsi_ctrl.sv
LIBRARY := build/rtl/hipsi_ctrl.so

PYTHON  ?= python3
CORES   ?= $(shell nproc)
RESULT  := build/signoff/hipsi.sim.conversion/spec/conversion/tt

.PHONY: all rtl sim test unit signoff clean

all: rtl

rtl: $(LIBRARY)

# 64-cycle transistor conversion of +10.0 mV at gain 16, typical corner
sim: rtl
	@echo "sim: whole circuit on transistors at tt, about 30 minutes on one core"
	signoff sim signoff/hipsi.toml conversion --corner tt
	@$(PYTHON) -m hipsi.post conversion $(RESULT)/run.log | sed -n 's/^code = /sim: 11-bit result = /p'

# own tests, then the whole sign-off, then the open items
test: unit signoff

unit:
	@echo "unit: the project's own tests"
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@echo "signoff: every bench at every corner, on $(CORES) cores"
	signoff run signoff/hipsi.toml -j $(CORES)
	@echo "signoff: open items in signoff/pending"
	@cat signoff/pending

# Rename the library, because vlnggen names it after a source ending in .v and calls a .sv build ".so".
$(LIBRARY): $(RTL)
	@echo "rtl: building $@ with Verilator through vlnggen"
	rm -rf build/rtl
	mkdir -p build/rtl
	cd build/rtl && ngspice -b $(VLNGGEN) -- --top-module hipsi_ctrl_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	@test -f build/rtl/.so || { tail -20 build/rtl/vlnggen.log; echo "rtl: vlnggen made no library"; exit 1; }
	mv build/rtl/.so $@
	@echo "rtl: checking the order of the output vectors"
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' build/rtl/_obj_dir/outputs.h | tr '\n' ' ')" = "controls code " \
		|| { cat build/rtl/_obj_dir/outputs.h; echo "rtl: unexpected output order"; exit 1; }
	@echo "rtl: done"

clean:
	@echo "clean: removing build/"
	rm -rf build
