# laoclockgen make targets

PYTHON ?= python3
CORNER ?= typical
CONFIG := signoff/laoclockgen.toml
PRESCALER := signoff/prescaler.toml
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: setup test check signoff pending loop plots vco-plot settling-plot \
        rtl-check model model-verilator logic flow drift crossings \
        prescaler-gds prescaler-lvs prescaler-plot bringup bringup-rates budget datasheet

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# Both configurations run, and the target fails if either does
signoff: prescaler-gds
	status=0; signoff run $(CONFIG) || status=1; signoff run $(PRESCALER) || status=1; exit $$status

pending:
	@echo "Unmet rows and parts not built yet (signoff/pending):"
	@cat signoff/pending

check: test pending bringup-rates signoff

# Whole transistor loop, recorded under runs/
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) benches/record.py loop $(CORNER)

# Logic lint, synthesis and reset test
rtl-check:
	$(PYTHON) -m pytest -q tests/test_rtl.py

# Model bench at one corner: block measurements, then cold start, relock and loop figures
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# Model under Verilator
# The model's C++ is compiled at -O1 in place of Verilator's -Os, two files at a time, to keep
# the build's CPU time down. A whole bring-up still runs in about 0.1 CPU-seconds.
VERILATOR_OPT := -j 2 -MAKEFLAGS "OPT_FAST=-O1 OPT_GLOBAL=-O1"

model-verilator:
	mkdir -p build/model/verilator
	verilator --binary --timing $(VERILATOR_OPT) --top-module pll_model_tb -Mdir build/model/verilator model/*.sv rtl/*.sv

# Self-checking logic bench around the model, with the reset test
logic:
	signoff sim $(CONFIG) logic

# Logic through the stock OpenROAD flow at the slow and fast corners
flow:
	signoff sim $(CONFIG) flow

# vctrl at a fixed band over temperature and supply, from the lock point the search can leave
drift:
	signoff sim $(CONFIG) drift --corner typical,slow,fast

# One bench at every crossing of the corners, outside CI
CROSSINGS := ss_cold_low,ss_cold_high,ff_hot_low,ss_bcs,ff_wcs
BENCH ?= vco

crossings:
	signoff sim benches/crossings.toml $(BENCH) --corner $(CROSSINGS)

plots: vco-plot settling-plot

# The plot runs the sweep again on the header and cells that signoff sim wrote. Their paths must be
# absolute, because ngspice runs in the plot's own folder.
VCO_RUN := build/signoff/laoclockgen.sim.vco/spec/vco/typical

vco-plot:
	signoff sim $(CONFIG) vco --corner typical --samples 0
	SIGNOFF_HEADER=$(CURDIR)/$(VCO_RUN)/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(VCO_RUN)/cells.spice SIGNOFF_VDD=1.2 SIGNOFF_CORNER=typical \
	SIGNOFF_DIR=build/work/vco-plot $(PYTHON) benches/vco.py --plot doc/vco_tuning.png

settling-plot:
	signoff sim $(CONFIG) settling --corner typical --samples 0
	$(PYTHON) benches/plot_settling.py build/signoff/laoclockgen.sim.settling/spec/settling/typical doc/settling.png

# Datasheet from the last whole signoff run, or from the newest sign-off records under runs/
datasheet:
	$(PYTHON) -m laoclockgen.datasheet

# Prescaler layout from the kit's device generators; the GDS is never committed
prescaler-gds:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/prescaler.py -rd gds=build/layout/prescaler.gds

prescaler-plot:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/prescaler.py -rd gds=build/layout/prescaler.gds -rd png=doc/prescaler_layout.png

# DRC, LVS and the capacitance-extracted netlist that the loop's benches simulate
prescaler-lvs: prescaler-gds
	signoff run $(PRESCALER) --only drc,lvs,pex -v
	signoff extract $(PRESCALER) prescaler

# Bring-up code in sw/ under Verilator against the model at typical, one build for both rates
RATE ?= 10
BRINGUP := build/bringup
BRINGUP_PROGRAM := $(BRINGUP)/model/Vbringup_top
BRINGUP_PARAMS := sw/model_params_typical.txt
MODEL_SOURCES := $(wildcard model/*.sv rtl/*.sv)

$(BRINGUP)/bringup.o: sw/bringup.c sw/bringup.h sw/laoclockgen_regs.h
	mkdir -p $(BRINGUP)
	$(CC) -std=c11 -O1 -Wall -Wextra -Werror -Isw -c $< -o $@

# Verilator's own make does not relink for a new object of the C code, so the old program is
# removed first.
$(BRINGUP_PROGRAM): $(BRINGUP)/bringup.o sw/harness.cpp sw/bringup.h sw/bringup_top.sv $(MODEL_SOURCES)
	mkdir -p $(BRINGUP)/model
	rm -f $@
	verilator --cc --exe --build --timing $(VERILATOR_OPT) -CFLAGS -I$(CURDIR)/sw --top-module bringup_top \
	    -Mdir $(BRINGUP)/model sw/bringup_top.sv $(MODEL_SOURCES) sw/harness.cpp $(CURDIR)/$(BRINGUP)/bringup.o

bringup: $(BRINGUP_PROGRAM)
	$(BRINGUP_PROGRAM) +params=$(BRINGUP_PARAMS) $(RATE)

# Both rates on one build, as CI runs them
bringup-rates: $(BRINGUP_PROGRAM)
	status=0; for rate in 9p6875 10; do $(BRINGUP_PROGRAM) +params=$(BRINGUP_PARAMS) $$rate || status=1; done; exit $$status

# Random-jitter budget from the noise bench at one corner; the bench fails the target
budget:
	signoff sim $(CONFIG) noise --corner $(CORNER) --out build/budget
	$(PYTHON) benches/budget.py build/budget $(CORNER)

# Phase noise by source from the last make budget, titled with the record that holds that run
NOISE_RECORD ?= noise_typical

.PHONY: noise-plot
noise-plot:
	$(PYTHON) benches/plot_noise.py build/budget/spec/noise/$(CORNER)/noise/noise.json doc/phase_noise.png \
	    --run $(NOISE_RECORD)
