# akitap — set-up, the lane at the typical corner, and the tests that CI runs.
# `make lane` runs the whole transistor lane at tt and prints its figures.
# `make test` is the README's test command: own tests, then the whole sign-off.
# `make offset-mc` runs the offset bench with 200 draws at one corner (CORNER, default tt), outside CI.

SHELL   := /bin/bash
CONFIG  := signoff/akitap.toml
PY      := .venv/bin/python
CORNER  ?= tt
JOBS    ?= 3

.PHONY: all venv lane test unit logic signoff bench plots clean offset-mc layout-plot flow

all: test

# Python packages the project imports (the benches' post-processing and plots), in a local venv.
venv: $(PY)
$(PY): requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $(PY)

# The whole transistor lane at one corner (default tt): PRBS7 through the channel.
lane: venv
	signoff sim $(CONFIG) lane --corner $(CORNER)

# One registered bench at one corner: make bench B=ctle CORNER=ss
bench: venv
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

# The offset bench with 200 draws (seeds 1001..1200) at one corner, JOBS workers (default 3) of one thread each,
# in a folder of its own: make offset-mc CORNER=ff JOBS=6. Sign-off runs the bench's own 30 draws.
offset-mc: venv
	OFFSET_DRAWS=200 OFFSET_JOBS=$(JOBS) signoff sim $(CONFIG) offset --corner $(CORNER) --out build/offset_mc_$(CORNER)

# The project's own tests (PRBS7 generator and checker, bit recovery, netlist rules, the stop-time rule, the
# model: its adaptation core, eye, BER, superposition and training).
unit: venv
	$(PY) -m unittest discover -s tests -v

# The logic bench alone (rtl/ against a behavioural lane and model/adapt.py; Verilator): failures, cases.
logic: venv
	$(PY) tb/run_logic.py

# The whole sign-off; its last line is the verdict. Fails on SIGNOFF FAIL or ERROR.
signoff: venv
	@set -o pipefail; start=$$(date +%s); mkdir -p build; \
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; rc=$$?; \
	echo "== CPU seconds of each bench run"; \
	$(PY) bench/cpu_ledger.py build/signoff/akitap || rc=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== wall time $$(( $$(date +%s) - start )) s"; \
	exit $$rc

test: unit signoff

# The committed plots, from the run folders of the last `make test` (the sign-off run): channel loss, the tt
# and ss eyes, the margin by corner, the model's bathtub and training trace at tt; then the datasheet's tables.
plots: venv
	$(PY) doc/plots/plot_channel.py build/signoff/akitap/spec/channel/tt
	$(PY) doc/plots/plot_eye.py build/signoff/akitap/spec/lane/tt --command "signoff run signoff/akitap.toml"
	$(PY) doc/plots/plot_eye.py build/signoff/akitap/spec/lane/ss --command "signoff run signoff/akitap.toml" \
	    -o doc/plots/eye_ss.png
	$(PY) doc/plots/plot_margin.py build/signoff/akitap/spec --command "signoff run signoff/akitap.toml" \
	    --date "$$(date -r build/signoff/akitap/spec/lane/tt/command.log +%F)"
	$(PY) doc/plots/plot_bathtub.py build/signoff/akitap/spec/model/tt --command "signoff run signoff/akitap.toml" \
	    --corner tt --date "$$(date -r build/signoff/akitap/spec/model/tt/bathtub.csv +%F)"
	$(PY) doc/plots/plot_training.py build/signoff/akitap/spec/model/tt --command "signoff run signoff/akitap.toml" \
	    --corner tt --date "$$(date -r build/signoff/akitap/spec/model/tt/trace.csv +%F)" \
	    --adapt-words "$$(sed -n 's/^adapt_words = //p' build/signoff/akitap/spec/model/tt/command.log)"
	$(PY) doc/figures.py build/signoff/akitap/spec doc/datasheet.md \
	    --run "the sign-off run of $$(git rev-parse --short HEAD), $$(date -r build/signoff/akitap/spec/values.csv +%F)"

# The logic's flow by hand, as the sign-off bench flow runs it (about 3,600 CPU-s, 35 minutes on two threads)
flow: venv
	$(PY) flow/run.py

# The routed logic (doc/plots/logic_layout.png) from a flow run's GDS, by KLayout ($PYTHON_EXE has it); default the
# run of make flow
LAYOUT_GDS ?= build/flow/orfs/results/asap7/akitap_logic/base/6_final.gds
layout-plot:
	@test -n "$(PYTHON_EXE)" || { echo "layout-plot: PYTHON_EXE is unset"; exit 1; }
	$(PYTHON_EXE) flow/plot_layout.py $(LAYOUT_GDS) doc/plots/logic_layout.png

clean:
	rm -rf build
