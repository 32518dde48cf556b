# errclk

SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)/python

.PHONY: build osdi tables test model loop loop-runs loop-behavioural noise wake startup level_up ring pump vmid divider tspc pfd spur \
	outbuf logic msel flow filter ripple tuning signoff plots layout layout-png extract ring-ratio ring-drawn

# build the sizing tables from kit sweeps, and the power-up start's step cap
build: tables osdi

osdi: build/osdi/step_limit.osdi

build/osdi/step_limit.osdi: benches/behavioural/step_limit.va
	mkdir -p build/osdi
	openvaf $< -o $@

tables: osdi
	$(PYTHON) -m errclk.tables --corner $(CORNER)

# unit tests of the measurement code and scripts
test:
	$(PYTHON) -m pytest -q tests

# run a bench, keep its output and record it in doc/results
define record
	mkdir -p build
	set -o pipefail; $(1) | tee build/$(2).txt
	$(PYTHON) scripts/record.py "$(1)" build/$(2).txt doc/results/$(2).txt
endef

# model bench: blocks at the corner, the fitted loop model, cold start in Icarus and jitter
model:
	$(call record,python3 benches/loop/loop.py model --corner $(CORNER),model_$(CORNER))

# whole transistor loop at 3.0 GHz, 20 to 40 CPU minutes a corner
loop:
	$(call record,python3 benches/loop/whole.py --corner $(CORNER),loop_$(CORNER))

# whole transistor loop with 30 mV of 1 MHz ripple on vdd, 1.6 us, about two CPU hours a corner
ripple:
	$(call record,python3 benches/loop/whole.py --corner $(CORNER) --ripple-mv 30 --stop 1.6e-6 --out build/work/ripple/$(CORNER),ripple_$(CORNER))

# loop bench: settling run and ten transistor cycles, and the model against the settling run
loop-runs:
	$(call record,python3 benches/loop/loop.py loop --corner $(CORNER),loop_runs_$(CORNER))

loop-behavioural:
	$(PYTHON) benches/loop/whole.py --corner $(CORNER) --behavioural all --stop 1.5e-6 --out build/work/loop/behavioural

# jitter estimate at every corner, and the phase-noise plot at the worst
noise:
	$(call record,python3 benches/noise/noise.py --corner tt,noise_tt)
	$(call record,python3 benches/noise/noise.py --corner ss_hot,noise_ss_hot)
	$(call record,python3 benches/noise/noise.py --corner ff_cold,noise_ff_cold)
	$(PYTHON) scripts/plot_phase_noise.py doc/phase_noise.png build/work/noise/tt/noise build/work/noise/ss_hot/noise build/work/noise/ff_cold/noise

# standby wake of the whole IP on transistors at N = 16, 24 and 32, with the release at four places
# in the ring period, about 105 CPU minutes and 40 minutes of wall time at ss_hot
wake:
	$(call record,python3 benches/wake/wake.py --corner $(CORNER) --workers 3,wake_$(CORNER))

startup:
	$(call record,python3 benches/startup/startup.py --corner $(CORNER),startup_$(CORNER))

level_up:
	$(call record,python3 benches/level_up/level_up.py --corner $(CORNER),level_up_$(CORNER))

# block benches run by hand
ring:
	$(call record,python3 benches/ring/ring.py --corner $(CORNER),ring_$(CORNER))

pump:
	$(call record,python3 benches/pump/pump.py --corner $(CORNER) --transients,pump_$(CORNER))

spur:
	$(call record,python3 benches/spur/spur.py --corner $(CORNER),spur_$(CORNER))

# loop filter alone: switch resistances, R_P, C_I's droop and leakage
filter:
	$(call record,python3 benches/bias/loop_filter.py --corner $(CORNER),loop_filter_$(CORNER))

vmid:
	mkdir -p build
	set -o pipefail; $(PYTHON) benches/bias/vmid_impedance.py --corner $(CORNER) | tee build/vmid_$(CORNER).txt
	$(PYTHON) scripts/record.py "python3 benches/bias/vmid_impedance.py --corner $(CORNER)" build/vmid_$(CORNER).txt doc/results/vmid_impedance_$(CORNER).txt

divider:
	mkdir -p build
	set -o pipefail; $(PYTHON) benches/divider/chain.py --corner $(CORNER) | tee build/divider_$(CORNER).txt
	$(PYTHON) scripts/record.py "python3 benches/divider/chain.py --corner $(CORNER)" build/divider_$(CORNER).txt doc/results/divider_chain_$(CORNER).txt

tspc:
	$(call record,python3 benches/tspc/tspc.py --corner $(CORNER),tspc_$(CORNER))

pfd:
	$(call record,python3 benches/pfd/pfd.py --corner $(CORNER),pfd_$(CORNER))

outbuf:
	$(call record,python3 benches/outbuf/outbuf.py --corner $(CORNER),outbuf_$(CORNER))

# controller bench against the model at tt, and the msel codes from the RTL on transistors
logic:
	mkdir -p build
	set -o pipefail; $(PYTHON) benches/logic/logic.py | tee build/logic_tt.txt
	$(PYTHON) scripts/record.py "python3 benches/logic/logic.py" build/logic_tt.txt doc/results/logic_tt.txt

msel:
	$(call record,python3 benches/logic/msel.py --corner $(CORNER),msel_$(CORNER))

# controller through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(call record,python3 benches/flow/flow.py,flow)

# tuning curves of every band at tt
tuning:
	$(PYTHON) benches/ring/ring.py --corner tt --every-mid --out build/work/ring/tt
	$(PYTHON) scripts/plot_tuning.py build/work/ring/tt/ring_bands.csv doc/tuning_curves.png \
		--run "benches/ring/ring.py --corner tt --every-mid" --source "extracted layout"

# lock transient plot from the last loop-runs settling run
plots:
	$(PYTHON) scripts/plot_lock.py build/work/model/loop/$(CORNER)/settling/settling doc/lock_transient.png

# ring_osc layout from its gdstk script, and its picture
layout:
	$(PYTHON) layout/ring_osc.py --out build/gds/ring_osc.gds

# extracted ring for the benches: Magic's netlist from sign-off, its floating nets tied at 1e12 ohm
extract: layout
	signoff extract -D ring_netlist= signoff/errclk_ring.toml ring_osc
	$(PYTHON) -m errclk.reduce build/extracted/ring_osc.spice build/extracted/ring_osc_sim.spice

# extracted against schematic ring frequency in bands 0, 9, 16 and 31
ring-ratio:
	$(call record,python3 benches/ring_drawn/ratio.py --corner $(CORNER),ring_ratio_$(CORNER))

# the drawn ring alone at its top band
ring-drawn:
	$(call record,python3 benches/ring_drawn/ring_drawn.py --corner $(CORNER),ring_drawn_$(CORNER))

layout-png: layout
	$(PYTHON) layout/plot.py build/gds/ring_osc.gds doc/ring_osc_layout.png

signoff:
	signoff run signoff/errclk.toml
