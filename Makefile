# petring: the main job, the tests, and single bench runs.
#   make setup                     build/venv with the Python packages of requirements.txt
#   make lock                      the locked loop at typical: its figures and docs/lock.png
#   make test                      what CI runs: pytest, then the whole sign-off
#   make sim BENCH=vco CORNER=ss   one bench at one corner through signoff
#   make tuning                    docs/tuning.png from the oscillator bench at typical
#   make beh                       the behavioural loop around the real loop filter
#   make wire-report               docs/wire-report.md: margins at tt with pump and ring wires doubled
#   make dr5                       the design review's DR-5 run: loop at ss with C1 started +-2 mV off
#   make cases                     tests/cases/params_*.json: the model's parameters at tt, ss, ff
# Every Python run, the benches that signoff starts included, uses build/venv (FC-10).
VENV    := build/venv
PY      := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG  := signoff/petring.toml
BENCH   ?= vco
CORNER  ?= tt
SIMDIR   = build/signoff/petring.sim.$(1)/spec/$(1)/tt

WIRE_BENCHES := vco pump

.PHONY: lock test pytest signoff sim tuning beh setup wire-report dr5 cases

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

lock: setup
	signoff sim $(CONFIG) loop --corner tt
	$(PY) benches/plots.py lock $(call SIMDIR,loop) docs/lock.png \
	  "make lock (signoff sim loop, tt), commit $$(git rev-parse --short HEAD)"

tuning: setup
	signoff sim $(CONFIG) vco --corner tt --at temp=25
	$(PY) benches/plots.py tuning build/signoff/petring.sim.vco/spec/vco/tt_temp_25.0 docs/tuning.png \
	  "make tuning (signoff sim vco, tt 25 C), commit $$(git rev-parse --short HEAD)"

test: pytest signoff

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

beh:
	mkdir -p build/beh && cd build/beh && ngspice -b ../../benches/loop_behavioural.sp

wire-report: setup
	signoff sim $(CONFIG) $(WIRE_BENCHES) --corner tt --out build/wire1
	signoff sim $(CONFIG) $(WIRE_BENCHES) --corner tt --at wire_pump=2 --at wire_ring=2 --out build/wire2
	$(PY) benches/wire_report.py build/wire1 build/wire2 "commit $$(git rev-parse --short HEAD)" > docs/wire-report.md

# DR-5 (design review): one lock point at ss, then the locked run with C1 started 0, +2 and -2 mV off;
# prints spe_ps of each and its move (recorded in docs/review.md)
dr5: setup
	$(PY) benches/wholeloop.py loop --corner ss --c1-offset-mv 0 2 -2 --workdir build/dr5

# The model's parameter files for the logic's bench, measured on the transistor benches (generated)
cases: setup
	for c in tt ss ff; do $(PY) benches/params.py --corner $$c --out tests/cases/params_$$c.json || exit 1; done
