# girdclk

PYTHON := build/venv/bin/python
CORNER ?= typ
JOBS ?= $(shell nproc)

.PHONY: all setup test signoff loop dco driver helper behavioural clean

all: loop

setup: $(PYTHON)

$(PYTHON):
	/usr/bin/python3 -m venv build/venv
	build/venv/bin/pip install --quiet numpy scipy matplotlib pytest

test: $(PYTHON)
	$(PYTHON) -m pytest -v tests

signoff: $(PYTHON)
	for config in signoff/girdclk.toml; do signoff run $$config -j $(JOBS) || exit 1; done
	cat signoff/pending

# one bench at one corner, with its plots
loop dco driver helper: $(PYTHON)
	signoff sim signoff/girdclk.toml $@ --corner $(CORNER)
	$(PYTHON) scripts/plots.py $@ build/signoff/girdclk.sim.$@/spec/$@/$(CORNER)

behavioural: $(PYTHON)
	$(PYTHON) scripts/behavioural_loop.py $(CORNER)

clean:
	rm -rf build/signoff
