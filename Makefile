# Build, check and sign off the armgyrator blocks
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
PYTHON_EXE ?= python3
ARMGYRATOR = $(PYTHON) -m armgyrator
INSTALLED = $(VENV)/installed
CELLS = gyrator
BLOCKS = bpf
BENCHES = ac pz kick psrr aggressor loops mc
JOBS ?= 2

.PHONY: all setup netlist build-netlist layout tables check-tables lq-grid size check-size bench-sizer check-guard \
	signoff faults test clean

all: build-netlist layout

# Python environment from the pinned requirements
setup: $(INSTALLED)

$(INSTALLED): requirements.txt pyproject.toml
	rm -rf $(VENV)
	python3.11 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt
	$(VENV)/bin/python -m pip install --quiet --no-deps --editable .
	touch $@

# Committed schematic netlists and generated benches
netlist: $(INSTALLED)
	for block in $(BLOCKS); do $(ARMGYRATOR) netlist $$block || exit 1; done
	for bench in $(BENCHES); do $(ARMGYRATOR) bench $$bench || exit 1; done

# Fresh copies for the [[rebuilt]] comparison
build-netlist: $(INSTALLED)
	for block in $(BLOCKS); do $(ARMGYRATOR) netlist $$block --into build/netlist || exit 1; done
	for bench in $(BENCHES); do $(ARMGYRATOR) bench $$bench --into build/benches || exit 1; done

layout: $(INSTALLED)
	for cell in $(CELLS); do $(ARMGYRATOR) layout $$cell || exit 1; done

# Committed device tables and their second simulation
tables: $(INSTALLED)
	$(ARMGYRATOR) tables -j $(JOBS)

check-tables: $(INSTALLED)
	$(ARMGYRATOR) tables --check -j $(JOBS)

# Score of the nodal model on the L and Q grid; the tests run the same grid
lq-grid: $(INSTALLED)
	$(ARMGYRATOR) lq-grid -j $(JOBS)

# Committed design of the filter and its check in ngspice
size: $(INSTALLED)
	$(ARMGYRATOR) size bpf --best --check -j $(JOBS)

# The sizer run again, held to the committed design and check
check-size: $(INSTALLED)
	$(ARMGYRATOR) size bpf --best --check -j $(JOBS) --into build/size
	cmp design/bpf.json build/size/bpf.json
	cmp design/bpf.check.csv build/size/bpf.check.csv

# Runs and time of the sizer against a search with ngspice in the loop
bench-sizer: $(INSTALLED)
	$(PYTHON) doc/studies/bench_sizer.py

check-guard: layout
	$(PYTHON_EXE) armgyrator/checks/guard_ring.py build/gds/gyrator.gds

signoff: all
	signoff run signoff/bpf.toml

faults: all
	signoff run signoff/bpf.toml --only faults

test: $(INSTALLED)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
