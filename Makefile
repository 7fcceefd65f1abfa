# kulref: build and test. `make` builds what exists and runs the demo at tt; `make test` runs
# every test and both signoff runs, then prints signoff/pending.

SHELL      := /bin/bash
export PDK := ihp-sg13g2
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
KLVS       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
KPY        ?= $(or $(PYTHON_EXE),python3)

VENV   := build/venv
PY     := $(VENV)/bin/python
CELLS  := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/layout.py))))
GDS    := $(CELLS:%=build/gds/%.gds)
OSDI   := build/osdi/mtj.osdi
SAMPLES ?= 200
JOBS   ?= $(shell nproc)   # cores for signoff: nproc honours taskset

.PHONY: all venv osdi gds rules demo analysis test pytest signoff-primitives signoff-readpath pending klvs mc pelgrom iref-extremes rcs-op clean

all: venv osdi gds demo

# Python dependencies install themselves here on the first make (pyproject.toml).
venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

osdi: $(OSDI)
$(OSDI): models/mtj.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the cells in parallel: a planted fault's copy runs `make gds` too, and kulref/tech.py loads the kit's
# PCells through a folder of its own, so parallel draws do not race
gds: | $(VENV)/.installed
	@$(MAKE) --no-print-directory -j$(JOBS) $(GDS)
# PYTHONPATH: a copy of the project (a planted fault) draws with its own kulref, not the installed one.
build/gds/%.gds: cells/%/layout.py $(wildcard kulref/*.py) | $(VENV)/.installed
	mkdir -p build/gds
	PYTHONPATH=$(CURDIR) $(PY) $< build/gds/$*.gds
# rcs draws iref inside it
build/gds/rcs.gds: cells/iref/layout.py

# The demo at tt: the hand analysis of the design's cell (and the pessimistic one beside it), the
# BSEL table, the independent ngspice sweep, and the mirror bench of the primitives at tt (one plain
# run, no mismatch).
demo: venv osdi gds
	$(PY) -m kulref.analysis
	$(PY) -m kulref.analysis.bsel
	$(PY) -m kulref.sweep
	signoff sim signoff/primitives.toml mirror --corner tt --samples 0

# The read path's sign-off runs beside pytest and the primitives' sign-off, which are niced so that they
# take what it leaves: its planted fault re-runs a row with one job, which would leave the other cores
# idle. Either side failing fails the target; both logs are printed whole once both have ended.
test: venv osdi gds rules
	@mkdir -p build
	@$(MAKE) --no-print-directory signoff-readpath > build/test-readpath.log 2>&1 & readpath=$$!; \
	nice -n 19 $(MAKE) --no-print-directory pytest signoff-primitives > build/test-side.log 2>&1; side=$$?; \
	wait $$readpath; ours=$$?; \
	cat build/test-side.log build/test-readpath.log; \
	$(MAKE) --no-print-directory pending; \
	echo "make test: pytest and primitives exit $$side, read path exit $$ours"; \
	test $$side -eq 0 && test $$ours -eq 0

# The analysis report and the committed BSEL table, both generated (tests/test_bsel.py regenerates
# the table and compares); the report runs ngspice for R_T, the bitline and the budget.
analysis: venv osdi
	$(PY) -m kulref.analysis.bsel --write
	$(PY) -m kulref.analysis --budget-mv 2.7 --report docs/analysis.md

# kulref's layout rule check over every GDS in build/gds: guard rings and end dummies (kulref/rules.py)
rules: gds
	PYTHONPATH=$(CURDIR) $(PY) -m kulref.rules build/gds

pytest: venv osdi gds
	$(PY) -m pytest -q

signoff-primitives: venv osdi gds
	signoff run signoff/primitives.toml -j $(JOBS)

signoff-readpath: venv osdi gds
	signoff run signoff/readpath.toml -j $(JOBS)

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

# The kit's KLayout LVS deck on every cell (the customer asked for it; signoff's LVS is the sign-off).
# The deck reads CDL, where a kit MOS is an M line, a resistor an R line and a MIM a C line; the
# schematics call the kit's subcircuits (X lines) so that ngspice can simulate them, so each is turned
# into CDL under build/klvs first, by the line's model (sg13_hv_pmos ..: XM.. -> MM.., XR1P -> MR1P;
# rhigh, rppd: XR.. -> RX..; cap_cmim: XC.. -> CX..). A cell that calls another cell of cells/ (rcs
# calls iref) gets that cell's schematic after its own in the CDL (one level), and the deck flattens
# it into the layout's flat cell. Each cell's run folder is emptied first: the deck reads its own log,
# to which KLayout appends, so an old match would hide a new mismatch.
KLVS_CDL  = sed -E '/ sg13_(hv|lv)_[np]mos( |$$)/ s/^X/M/; / (rhigh|rppd|rsil)( |$$)/ { s/^XR/RX/; s/^X/R/; }; / cap_cmim( |$$)/ { s/^XC/CX/; s/^X/C/; }'
klvs: gds
	@fail=0; for c in $(CELLS); do \
	  rm -rf build/klvs/$$c; mkdir -p build/klvs/$$c; \
	  subs=$$(for d in $(CELLS); do if [ $$d != $$c ] && grep -qE "^X[^ ]* .* $$d *$$" cells/$$c/$$c.spice; then echo cells/$$d/$$d.spice; fi; done); \
	  $(KLVS_CDL) cells/$$c/$$c.spice $$subs > build/klvs/$$c/$$c.cdl; \
	  if $(KPY) $(KLVS) --layout=build/gds/$$c.gds --netlist=build/klvs/$$c/$$c.cdl --topcell=$$c \
	       --run_dir=build/klvs/$$c > build/klvs/$$c/run.log 2>&1 && grep -q "netlists match" build/klvs/$$c/run.log; then \
	    echo "klvs $$c: netlists match"; else echo "klvs $$c: MISMATCH or failed run (build/klvs/$$c/run.log)"; fail=1; fi; \
	done; exit $$fail

# docs/pelgrom.png from the last `signoff run signoff/primitives.toml`: make pelgrom RUN="what made it"
pelgrom: venv
	@test -n "$(RUN)" || { echo 'make pelgrom: say which run made the values: RUN="..."'; exit 1; }
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test,plot]'
	$(PY) scripts/pelgrom.py --run "$(RUN)"

# The reference's I2-equivalent, least and greatest at each corner and extreme, from the last
# `signoff run signoff/readpath.toml` (its values.csv): the table of docs/iref.md
iref-extremes:
	python3 scripts/iref_extremes.py build/signoff/readpath/spec/values.csv

# The read source's operating points at 3.0 / 3.3 / 3.6 V, five MOS corners, -40 / 27 / 125 C, no
# mismatch (benches/own/rcs_op.sp): the table of docs/rcs.md
rcs-op: venv
	$(PY) scripts/rcs_op.py

# More mismatch samples than CI draws: make mc SAMPLES=300
mc: venv osdi gds
	for bench in mirror pair string cap; do signoff sim signoff/primitives.toml $$bench --samples $(SAMPLES) || exit 1; done

clean:
	rm -rf build
