# girdclk

PYTHON := build/venv/bin/python
CORNER ?= typ
JOBS ?= $(shell nproc)
SIM := build/signoff/girdclk.sim

.PHONY: all setup test signoff loop dco driver helper clock clock_wake sampler spur tuning filter standby crossings clean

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

dco driver helper clock clock_wake sampler spur tuning filter standby: $(PYTHON)
	signoff sim signoff/girdclk.toml $@ --corner $(CORNER)

# each block's shortest bench at the crossings of process, temperature and supply, into doc/crossings.rst
crossings: $(PYTHON)
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build/signoff
