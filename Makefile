# hipsi build

VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
RTL     := rtl/hipsi_ctrl_cosim.sv rtl/hipsi_ctrl.sv
LIBRARY := build/rtl/hipsi_ctrl.so

PYTHON  ?= python3
PYTHON_EXE ?= python3
CORES   ?= $(shell nproc)
RESULT  := build/signoff/hipsi.sim.conversion/spec/conversion/tt
VENV    := build/venv/bin/python

.PHONY: all rtl sim test unit signoff layout plot plots logic flow clean crossed fullscale ripple mismatch

all: rtl

rtl: $(LIBRARY)

# 64-cycle transistor conversion of +10.0 mV at gain 16, typical corner
# signoff sim exits non-zero while a row of the bench has no figure yet, so the result is judged from the run's own log.
sim: rtl layout $(VENV)
	@echo "sim: whole circuit on transistors at tt, with the drawn core extracted"
	-signoff sim signoff/hipsi.toml conversion --corner tt
	@$(PYTHON) -m hipsi.post conversion $(RESULT)/run.log > build/sim_result.txt \
		|| { echo "sim: the conversion printed no code"; exit 1; }
	@sed -n 's/^code = /sim: 11-bit result = /p' build/sim_result.txt

# each block's shortest bench at the crossed corners, outside CI
crossed: rtl layout
	$(PYTHON) -m hipsi.crossed -j $(CORES) $(if $(CORNERS),--corners $(CORNERS)) $(if $(BENCHES),--benches $(BENCHES)) \
		--command "make crossed$(if $(CORNERS), CORNERS=$(CORNERS))$(if $(BENCHES), BENCHES=$(BENCHES))"

# 64-cycle conversions at both full-scale ends at gains 64 and 16, at tt and ff_hot, each with the model's result, outside CI
fullscale: rtl layout $(VENV)
	$(PYTHON) -m hipsi.fullscale -j $(CORES) $(if $(CASES),--cases $(CASES)) $(if $(CORNERS),--corners $(CORNERS)) \
		--command "make fullscale$(if $(CASES), CASES=$(CASES))$(if $(CORNERS), CORNERS=$(CORNERS))"

# chopper ripple through an N = 4096 conversion at gain 64 and ff_hot, in mode 00 over the mismatch samples, outside CI
ripple: rtl layout
	$(PYTHON) -m hipsi.ripple -j $(CORES) $(if $(CONDITIONS),--conditions $(CONDITIONS)) $(if $(SIGNALS),--signals $(SIGNALS)) \
		$(if $(REUSE),--reuse) --command "make ripple$(if $(CONDITIONS), CONDITIONS=$(CONDITIONS))$(if $(SIGNALS), SIGNALS=$(SIGNALS))$(if $(REUSE), REUSE=1)"

# fixed-seed mismatch samples of the offset, monitor, ripple-loop and noise benches at ss_cold and ff_hot, outside CI
mismatch: rtl layout
	$(PYTHON) -m hipsi.mismatch -j $(CORES) $(if $(BENCHES),--benches $(BENCHES)) --command "make mismatch$(if $(BENCHES), BENCHES=$(BENCHES))"

# own tests, then the whole sign-off, then the open items
test: unit signoff

unit:
	@echo "unit: the project's own tests"
	$(PYTHON) -m pytest -q tests

signoff: rtl layout $(VENV)
	@echo "signoff: the drawn first-integrator core on its own"
	signoff run signoff/integ1_core.toml -j $(CORES)
	@echo "signoff: every bench at every corner, on $(CORES) cores"
	signoff run signoff/hipsi.toml -j $(CORES)
	@echo "signoff: open items in signoff/pending"
	@cat signoff/pending

# First-integrator core GDS; PYTHON_EXE must have the klayout module
layout:
	@echo "layout: drawing the first-integrator core"
	$(PYTHON_EXE) layout/integ1_core.py build/layout/integ1_core.gds
	@echo "layout: done"

plot: layout
	@echo "plot: picture of the core for doc/"
	$(PYTHON_EXE) layout/plot.py build/layout/integ1_core.gds doc/integ1_core_layout.png

# datasheet curves from one model bench run at tt
plots: rtl layout $(VENV)
	@echo "plots: model bench at tt for the datasheet"
	signoff sim signoff/hipsi.toml model --corner tt --out build/plots
	$(VENV) -m hipsi.plots build/plots/spec/model/tt doc

# controller bench and reset test in Icarus
logic:
	python3 -m hipsi.logic

# controller through the stock OpenROAD flow on sky130hd, about 6 minutes on 2 cores
flow:
	python3 -m hipsi.flow

# Python packages for the model bench and the conversion bench's agreement, which run under build/venv
$(VENV): requirements.txt
	@echo "venv: Python packages into build/venv"
	python3 -m venv build/venv
	build/venv/bin/pip install -q --disable-pip-version-check -r requirements.txt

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
