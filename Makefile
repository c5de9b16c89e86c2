# laoclockgen make targets

PYTHON ?= python3
CORNER ?= typical
CONFIG := signoff/laoclockgen.toml
PRESCALER := signoff/prescaler.toml
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
GDS := build/layout/prescaler.gds

# Cores of one signoff sim, its own default when empty (make model JOBS=2)
JOBS ?=
SIM_JOBS = $(if $(JOBS),-j $(JOBS))

.PHONY: setup test check signoff pending loop plots vco-plot settling-plot \
        rtl-check model model-verilator logic flow drift crossings \
        prescaler-gds prescaler-lvs prescaler-plot bringup bringup-rates bringup-fail bringup-provenance \
        budget datasheet

# A recipe that fails leaves no half-written target behind
.DELETE_ON_ERROR:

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

check: test pending bringup-rates bringup-fail signoff

# Whole transistor loop, recorded under runs/
loop: prescaler-gds
	signoff sim $(CONFIG) loop --corner $(CORNER) $(SIM_JOBS)
	$(PYTHON) benches/record.py loop $(CORNER)

# Logic lint, synthesis and reset test
rtl-check:
	$(PYTHON) -m pytest -q tests/test_rtl.py

# Model bench at one corner: block measurements, then cold start, relock and loop figures
model: prescaler-gds
	signoff sim $(CONFIG) model --corner $(CORNER) $(SIM_JOBS)

# Model under Verilator
# The model's C++ is compiled at -O1 in place of Verilator's -Os, two files at a time, to keep
# the build's CPU time down. A whole bring-up still runs in about 0.1 CPU-seconds.
VERILATOR_OPT := -j 2 -MAKEFLAGS "OPT_FAST=-O1 OPT_GLOBAL=-O1"

model-verilator:
	mkdir -p build/model/verilator
	verilator --binary --timing $(VERILATOR_OPT) --top-module pll_model_tb -Mdir build/model/verilator model/*.sv rtl/*.sv

# Self-checking logic bench around the model, with the reset test
logic:
	signoff sim $(CONFIG) logic $(SIM_JOBS)

# Logic through the stock OpenROAD flow at the slow and fast corners
flow:
	signoff sim $(CONFIG) flow $(SIM_JOBS)

# vctrl at a fixed band over temperature and supply, from the lock point the search can leave
drift:
	signoff sim $(CONFIG) drift --corner typical,slow,fast $(SIM_JOBS)

# One bench at every crossing of the corners, outside CI
CROSSINGS := ss_cold_low,ss_cold_high,ff_hot_low,ss_bcs,ff_wcs
BENCH ?= vco

# Benches whose cells hold the prescaler, which they simulate from its extracted layout
PRESCALER_BENCHES := prescaler divider model settling cycles loop noise

crossings: $(if $(filter $(BENCH),$(PRESCALER_BENCHES)),prescaler-gds)
	signoff sim benches/crossings.toml $(BENCH) --corner $(CROSSINGS) $(SIM_JOBS)

plots: vco-plot settling-plot

# The plot runs the sweep again on the header and cells that signoff sim wrote. Their paths must be
# absolute, because ngspice runs in the plot's own folder.
VCO_RUN := build/signoff/laoclockgen.sim.vco/spec/vco/typical

vco-plot:
	signoff sim $(CONFIG) vco --corner typical --samples 0 $(SIM_JOBS)
	SIGNOFF_HEADER=$(CURDIR)/$(VCO_RUN)/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(VCO_RUN)/cells.spice SIGNOFF_VDD=1.2 SIGNOFF_CORNER=typical \
	SIGNOFF_DIR=build/work/vco-plot $(PYTHON) benches/vco.py --plot doc/vco_tuning.png

settling-plot: prescaler-gds
	signoff sim $(CONFIG) settling --corner typical --samples 0 $(SIM_JOBS)
	$(PYTHON) benches/plot_settling.py build/signoff/laoclockgen.sim.settling/spec/settling/typical doc/settling.png

# Datasheet from the last whole signoff run, or from the newest sign-off records under runs/
datasheet:
	$(PYTHON) -m laoclockgen.datasheet

# Prescaler layout from the kit's device generators; the GDS is never committed
prescaler-gds: $(GDS)

$(GDS): layout/prescaler.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/prescaler.py -rd gds=$@

prescaler-plot:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/prescaler.py -rd gds=$(GDS) -rd png=doc/prescaler_layout.png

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

# The parameter set must come from the blocks and benches in the tree
bringup-provenance:
	$(PYTHON) -m laoclockgen.provenance check $(BRINGUP_PARAMS)

bringup: bringup-provenance $(BRINGUP_PROGRAM)
	$(BRINGUP_PROGRAM) +params=$(BRINGUP_PARAMS) $(RATE)

# Both rates on one build, as CI runs them
bringup-rates: bringup-provenance $(BRINGUP_PROGRAM)
	status=0; for rate in 9p6875 10; do $(BRINGUP_PROGRAM) +params=$(BRINGUP_PARAMS) $$rate || status=1; done; exit $$status

# A VCO table that no band can bring to the target, and a run on it that must end in cal_fail
UNREACHABLE_PARAMS := $(BRINGUP)/model_params_unreachable.txt
CAL_FAIL_CODE := $(shell sed -n 's/^ *BRINGUP_CAL_FAIL = \([0-9][0-9]*\),*$$/\1/p' sw/bringup.h)

bringup-fail: bringup-provenance $(BRINGUP_PROGRAM)
	@test -n "$(CAL_FAIL_CODE)" || { echo "bringup-fail: no BRINGUP_CAL_FAIL code in sw/bringup.h"; exit 1; }
	$(PYTHON) sw/unreachable_params.py $(BRINGUP_PARAMS) $(UNREACHABLE_PARAMS)
	status=0; $(BRINGUP_PROGRAM) +params=$(UNREACHABLE_PARAMS) 9p6875 || status=$$?; \
	if [ $$status -eq $(CAL_FAIL_CODE) ]; then echo "bringup-fail: exit code $$status, cal_fail as expected"; \
	else echo "bringup-fail: exit code $$status, expected $(CAL_FAIL_CODE) (cal_fail)"; exit 1; fi

# Random-jitter budget from the noise bench at one corner; the bench fails the target
budget: prescaler-gds
	signoff sim $(CONFIG) noise --corner $(CORNER) --out build/budget $(SIM_JOBS)
	$(PYTHON) benches/budget.py build/budget $(CORNER)

# Phase noise by source from the last make budget, titled with the record that holds that run;
# where no budget run is there (a fresh clone), make budget runs first
NOISE_RECORD ?= noise_typical
NOISE_JSON = build/budget/spec/noise/$(CORNER)/noise/noise.json

$(NOISE_JSON):
	$(MAKE) budget CORNER=$(CORNER)

.PHONY: noise-plot
noise-plot: $(NOISE_JSON)
	$(PYTHON) benches/plot_noise.py $(NOISE_JSON) doc/phase_noise.png --run $(NOISE_RECORD)
