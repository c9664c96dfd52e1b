# ==============================================================================
# Makefile  minthold build, main job, tests and recorded runs
# ==============================================================================
# make sfdr is the main job (SFDR at typical); make test runs all that CI runs.
SHELL := /bin/bash
# a venv with the packages the project imports; its python3 also runs the benches' post scripts
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
# the kit and the flow: CI's places unless the environment names others
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv tables rtl layout sfdr sfdr_samples test pytest signoff bench leakage psrr_signal r4 h1_gate_switch stretch_recovery track_start hold_tail ripple_trace track_trace track_phase edge_supply cancel_attempts attempts startup_latch plots clean crossings mismatch model_corners sweeps datasheet_runs

all: venv rtl

venv: $(VENV)/.done
$(VENV)/.done: Makefile
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest gdstk
	touch $@

# gm/ID and inverter-delay tables (build/sizing/), the sizes in cells/ quote them
tables: venv
	$(PYTHON) sizing/tables.py

# the sequencer, compiled for ngspice's d_cosim (Icarus)
rtl: build/rtl/seq.vvp
build/rtl/seq.vvp: rtl/seq.sv benches/seq_dcosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s seq_dcosim -o $@ rtl/seq.sv benches/seq_dcosim.sv

# the drawn core and clock generator (gdstk on the kit's PCells) and their plots
layout: venv
	$(PYTHON) layout/sfcore.py
	$(PYTHON) layout/clkgen.py
	klayout -zz -r layout/plot.py -rd gds=build/layout/sfcore.gds -rd png=docs/sfcore_layout.png
	klayout -zz -r layout/plot.py -rd gds=build/layout/clkgen.gds -rd png=docs/clkgen_layout.png -rd width=1000 -rd height=380

# the main job: SFDR of held samples at the typical corner, no mismatch samples
sfdr: venv rtl layout
	signoff sim signoff/minthold.toml sfdr --corner tt --samples 0

# the sfdr bench's ten fixed-seed mismatch samples at tt, as CI runs them for the row sfdr_mismatch
sfdr_samples: venv rtl layout
	signoff sim signoff/minthold.toml sfdr --corner tt --samples 10 -j $(or $(J),2) --out build/sfdr_samples

# one bench at one corner while designing: make bench B=droop C=ff_hot
bench: venv rtl layout
	signoff sim signoff/minthold.toml $(B) --corner $(or $(C),tt)

# the sequencer: Icarus bench and reset test (tb/), and the kit's stock OpenROAD flow (flow/)
.PHONY: seq flow
seq: venv
	signoff sim signoff/minthold.toml seq --out build/seqsim
flow: venv
	signoff sim signoff/minthold.toml flow --out build/flowsim

# recorded runs outside CI: the off core's leakage at ff_hot (R6), ripple sidebands with signal (R9)
leakage: venv layout
	signoff sim signoff/minthold.toml leakage --corner ff_hot
psrr_signal: venv rtl layout
	signoff sim signoff/minthold.toml psrr_signal --corner tt
# R4: sfdr with and without the Cx pair and with a conventional hold, in copies under build/r4/
r4: venv
	bash benches/r4_variants.sh tt
# H1: the clocked rows against the round-2 4 um nCS gate switch, in a copy under build/h1_gate_switch/
h1_gate_switch: venv
	bash benches/h1_gate_switch.sh ss_cold
# H2, H3: vbp, the pCS and vbn at the start of track, as drawn and on commit 3d90c18's cells
track_start: venv
	bash benches/track_start.sh
# W1: the held value's slow change inside the hold at ff_hot, as drawn and on four core variants
hold_tail: venv
	bash benches/hold_tail.sh ff_hot
# R9: ripple sidebands at tt and ss_hot with one supply terminal at a time on a clean source, in
# copies under build/ripple_trace/ (schematic core; J=2 copies at a time for each corner)
ripple_trace: venv
	bash benches/ripple_trace.sh tt
	bash benches/ripple_trace.sh ss_hot
# the track value's HD3 traced to its device at the hot corners: copies of the sfdr deck with one
# device of the signal path ideal (schematic core; J=4 copies at a time)
track_trace: venv rtl
	bash benches/track_trace.sh ss_hot ff_hot
# the track term's phase traced to a capacitance: copies of the sfdr deck with one capacitance of the track
# path made linear or taken out, at 121.09 and 35.16 MHz (schematic core; J=3 copies at a time)
track_phase: venv rtl
	bash benches/track_phase.sh tt ss_hot
# F3: hold's crossing against a static supply step of 50 mV, both blocks extracted, four corners
edge_supply: venv layout
	signoff sim signoff/minthold.toml edge_supply --out build/edge_supply
# the cancellation's retune one change at a time: sfdr at the four corners on copies with the core
# redrawn and extracted (J=2 copies at a time, four corners each; ten variants took 110 CPU-minutes)
cancel_attempts: venv rtl
	bash benches/cancel_attempts.sh
# R5, R6, R9, R12, the vbota unit and the start-up latch: recorded attempts, in copies under build/variants/
attempts: venv
	bash benches/attempts.sh all
# the stretch latch at power-up: the startup bench on the latch as drawn and as before, ss_cold and ff_hot
startup_latch: venv rtl
	bash benches/attempts.sh startup
# H3: the track current in the first four tracks after a stretched hold (schematic core: the deck
# probes the nSF itself)
stretch_recovery: venv rtl
	signoff sim signoff/minthold.toml stretch_recovery --schematic --corner ss_cold --samples 0

# the crossings between the locked corners (benches/crossings.toml), outside CI
crossings: venv rtl layout
	-signoff sim benches/crossings.toml headroom clkgen buffer_loop droop sfdr psrr -j 2 --out build/crossings

# fixed-seed mismatch statistics outside CI: make mismatch, or make mismatch N=4 for a short check;
# J sets the cores (default 2, so that the machine stays usable; J=8 took 61 minutes on 2026-12-22)
MISMATCH_TT  := $(or $(N),100)
MISMATCH_HOT := $(or $(N),30)
MISMATCH_J   := $(or $(J),2)
mismatch: venv rtl layout
	-signoff sim signoff/minthold.toml sfdr psrr --corner tt --samples $(MISMATCH_TT) -j $(MISMATCH_J) --out build/mismatch/tt
	-signoff sim signoff/minthold.toml sfdr --corner ss_hot --samples $(MISMATCH_HOT) -j $(MISMATCH_J) --out build/mismatch/ss_hot
	$(PYTHON) benches/mismatch.py build/mismatch/tt build/mismatch/ss_hot

# the runs behind docs/datasheet.md and its plots, outside CI: each bench at the corners it is
# plotted at, on the drawn core; psrr with CI's ten mismatch samples
DATASHEET := build/datasheet
datasheet_runs: venv rtl layout
	-signoff sim signoff/minthold.toml sfdr --corner tt,ff_hot --samples 0 -j 2 --out $(DATASHEET)/sfdr
	-signoff sim signoff/minthold.toml bw --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2 --out $(DATASHEET)/bw
	-signoff sim signoff/minthold.toml psrr --corner tt --samples 10 -j 2 --out $(DATASHEET)/psrr
	-signoff sim signoff/minthold.toml ripple --corner tt,ss_hot --samples 0 -j 2 --out $(DATASHEET)/ripple
	-signoff sim signoff/minthold.toml droop --corner tt,ss_hot,ff_hot --samples 0 -j 2 --out $(DATASHEET)/droop

# the datasheet's and README's plots (docs/*.png) from make datasheet_runs and make tables; not
# part of CI. make plots P="droop psrr" draws some of them.
plots: venv
	$(VENV)/bin/pip install -q matplotlib
	$(PYTHON) docs/plots.py $(P)

# the model against the transistors at the four corners (row model_agreement holds tt), outside CI,
# with the pfollower-and-core hold-mode variant that CI's model bench leaves out
model_corners: venv rtl layout
	-MODEL_STAGE=1 signoff sim signoff/minthold.toml model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2 --out build/model_corners

# SFDR against amplitude and frequency: the model of each corner with sfdr bench points at 200 and
# 600 mVpp and at 35.2 and 199.2 MHz (k = 9 and 51 of 64), plotted by docs/sweeps.py; not CI
SWEEP_RUN := signoff sim signoff/minthold.toml sfdr --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2
sweeps: model_corners
	$(VENV)/bin/pip install -q matplotlib
	-$(SWEEP_RUN) --at ain=0.05 --out build/sweeps/ain_0.05
	-$(SWEEP_RUN) --at ain=0.15 --out build/sweeps/ain_0.15
	-$(SWEEP_RUN) --at fin=35.15625e6 --out build/sweeps/fin_35
	-$(SWEEP_RUN) --at fin=199.21875e6 --out build/sweeps/fin_199
	$(PYTHON) docs/sweeps.py

pytest: venv
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed in turn when all have ended:
# clkgen's and sfcore's runs fill the cores that minthold's longest benches leave idle.
signoff: venv rtl layout
	@mkdir -p build/logs; pids=(); \
	for c in $(CONFIGS); do signoff run $$c > build/logs/signoff_$$(basename $$c .toml).log 2>&1 & pids+=($$!); done; \
	status=0; for p in "$${pids[@]}"; do wait $$p || status=1; done; \
	for c in $(CONFIGS); do echo "== signoff run $$c"; cat build/logs/signoff_$$(basename $$c .toml).log; done; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
