# errclk

SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)/python

.PHONY: build tables test loop loop-behavioural ring pump vmid divider tspc pfd outbuf logic msel signoff plots

# build the sizing tables from kit sweeps
build: tables

tables:
	$(PYTHON) -m errclk.tables --corner $(CORNER)

# unit tests of the measurement code and scripts
test:
	$(PYTHON) -m pytest -q tests

# whole transistor loop at 3.0 GHz, results recorded in doc/results
loop:
	mkdir -p build
	set -o pipefail; $(PYTHON) benches/loop/whole.py --corner $(CORNER) | tee build/loop_$(CORNER).txt
	$(PYTHON) scripts/record.py "python3 benches/loop/whole.py --corner $(CORNER)" build/loop_$(CORNER).txt doc/results/loop_$(CORNER).txt

loop-behavioural:
	$(PYTHON) benches/loop/whole.py --corner $(CORNER) --behavioural all --stop 1.5e-6 --out build/work/loop/behavioural

# block benches run by hand
ring:
	$(PYTHON) benches/ring/ring.py --corner $(CORNER)

pump:
	$(PYTHON) benches/pump/pump.py --corner $(CORNER)

vmid:
	mkdir -p build
	set -o pipefail; $(PYTHON) benches/bias/vmid_impedance.py --corner $(CORNER) | tee build/vmid_$(CORNER).txt
	$(PYTHON) scripts/record.py "python3 benches/bias/vmid_impedance.py --corner $(CORNER)" build/vmid_$(CORNER).txt doc/results/vmid_impedance_$(CORNER).txt

divider:
	mkdir -p build
	set -o pipefail; $(PYTHON) benches/divider/chain.py --corner $(CORNER) | tee build/divider_$(CORNER).txt
	$(PYTHON) scripts/record.py "python3 benches/divider/chain.py --corner $(CORNER)" build/divider_$(CORNER).txt doc/results/divider_chain_$(CORNER).txt

tspc:
	$(PYTHON) benches/tspc/tspc.py --corner $(CORNER)

pfd:
	$(PYTHON) benches/pfd/pfd.py --corner $(CORNER)

outbuf:
	$(PYTHON) benches/outbuf/outbuf.py --corner $(CORNER)

# controller bench against the model at tt, and the msel codes from the RTL on transistors
logic:
	mkdir -p build
	set -o pipefail; $(PYTHON) benches/logic/logic.py | tee build/logic_tt.txt
	$(PYTHON) scripts/record.py "python3 benches/logic/logic.py" build/logic_tt.txt doc/results/logic_tt.txt

msel:
	mkdir -p build
	set -o pipefail; $(PYTHON) benches/logic/msel.py --corner tt | tee build/msel_tt.txt
	$(PYTHON) scripts/record.py "python3 benches/logic/msel.py --corner tt" build/msel_tt.txt doc/results/msel_tt.txt

# lock transient plot from the last loop run
plots:
	$(PYTHON) scripts/plot_lock.py build/work/loop/$(CORNER) doc/lock_transient.png

signoff:
	signoff run signoff/errclk.toml
