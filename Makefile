# girdclk

PYTHON := build/venv/bin/python
CORNER ?= typ
JOBS ?= $(shell nproc)
SIM := build/signoff/girdclk.sim
COSIM := build/model/girdclk_ctrl_cosim.so

.PHONY: all setup test signoff model loop dco driver helper clock clock_wake sampler spur tuning filter standby reset logic cosim crossings clean

all: loop

setup: $(PYTHON)

$(PYTHON):
	/usr/bin/python3 -m venv build/venv
	build/venv/bin/pip install --quiet numpy scipy matplotlib pytest

test: $(PYTHON)
	$(PYTHON) -m pytest -v tests

signoff: $(PYTHON)
	signoff run signoff/girdclk.toml -j $(JOBS)
	cat signoff/pending

# closed loop on transistors at one corner, with its lock transient
loop: $(PYTHON)
	signoff sim signoff/girdclk.toml loop --corner $(CORNER)
	$(PYTHON) scripts/plot_loop.py $(SIM).loop/spec/loop/$(CORNER) doc/lock_transient_$(CORNER).png \
	    "Closed loop on transistors, schematic, $(CORNER) corner (make loop)"

dco driver helper clock clock_wake sampler spur tuning filter standby reset logic: $(PYTHON)
	signoff sim signoff/girdclk.toml $@ --corner $(CORNER)


# Verilog-A parts of the behavioural loop model, with the logic for d_cosim
MODEL_OSDI := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODEL_OSDI) $(COSIM)

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# control logic for d_cosim
# vlnggen names its library after a source ending in .v only, so the .so it leaves is renamed.
cosim: $(COSIM)

$(COSIM): model/girdclk_ctrl_cosim.sv rtl/girdclk_ctrl.sv
	rm -rf build/model/cosim
	mkdir -p build/model/cosim
	cd build/model/cosim && ngspice vlnggen -- --top-module girdclk_ctrl_cosim \
	    $(abspath model/girdclk_ctrl_cosim.sv) $(abspath rtl/girdclk_ctrl.sv) > vlnggen.log 2>&1
	mv build/model/cosim/.so $@

# each block's shortest bench at the crossings of process, temperature and supply, into doc/crossings.rst
crossings: $(PYTHON)
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build/signoff build/model
