# petring: the main job, the tests, and single bench runs.
#   make setup                     build/venv with the Python packages of requirements.txt
#   make lock                      the locked loop at typical: its figures and docs/lock.png
#   make test                      what CI runs: pytest, then the whole sign-off
#   make sim BENCH=vco CORNER=ss   one bench at one corner through signoff
#   make tuning                    docs/tuning.png from the oscillator bench at typical
#   make beh                       the behavioural loop around the real loop filter
#   make wire-report               docs/wire-report.md: every row at every corner with the pump's and
#                                  ring's wires doubled, and FC-11's crossed passive spread (recorded, not in CI)
#   make dr5                       the design review's DR-5 run: loop at ss with C1 started +-2 mV off
#   make dr6                       the design review's DR-6 run: loop at ss with fb 1 ns late against the model
#   make cases                     tests/cases/params_*.json: the model's parameters at tt, ss, ff
#   make datasheet RUN=build/signoff/petring RUNNAME="clean-clone sign-off run of <commit>"
#                                  docs/datasheet.md's figures from that sign-off run's folder
#   make mode-switch               docs/mode-switch.png and the sheet's mode-switch table: the RTL
#                                  closed around the model through the six mode changes (MS_PARAMS)
#   make flow                      the logic through the stock ASAP7 OpenROAD flow: the flow bench run
#                                  through signoff (signoff sim ... flow), one core, into build/flow
# Every Python run, the benches that signoff starts included, uses build/venv (FC-10).
VENV    := build/venv
PY      := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG  := signoff/petring.toml
BENCH   ?= vco
CORNER  ?= tt
SIMDIR   = build/signoff/petring.sim.$(1)/spec/$(1)/tt

# the main job's time on an idle machine (README, run time)
LOCK_TIME := about 18 minutes on an idle machine (lock point and parameters 3.6, locked run 14.6; README, run time)

# every bench with corners (the logic's has none and no wire reaches it)
WIRE_BENCHES := step loop model supply spur vco pump pump_seeds pump_loop div_modes
# the drawn-wire run the report compares against: a `signoff run` of the same commit (its folder),
# or, when missing, the same benches run here
WIRE_NOMINAL ?= build/wire1

# the mode-switch view's parameter files (or a sign-off run's spec/model/<corner>/params.json)
MS_PARAMS ?= tests/cases/params_tt.json tests/cases/params_ss.json tests/cases/params_ff.json

.PHONY: case-tables lock test pytest signoff sim tuning beh setup wire-report dr5 dr6 cases datasheet mode-switch flow

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the bench's progress lines (its lock-point search, then every 10 reference cycles of the locked
# run) are followed from its log while signoff runs it; signoff prints the judged figures at the end
lock: setup
	@echo "make lock: the lock point, then 100 reference cycles of the whole transistor loop at tt; $(LOCK_TIME)"
	@mkdir -p build; rm -f $(call SIMDIR,loop)/command.log
	@signoff sim $(CONFIG) loop --corner tt > build/lock.out 2>&1 & pid=$$!; \
	  tail -F -n +1 --pid=$$pid $(call SIMDIR,loop)/command.log 2>/dev/null | grep --line-buffered "^wholeloop:"; \
	  wait $$pid; status=$$?; cat build/lock.out; test $$status -eq 0
	$(PY) benches/plots.py lock $(call SIMDIR,loop) docs/lock.png \
	  "make lock (signoff sim loop, tt), commit $$(git rev-parse --short HEAD)"

# signoff sim exits 1 on a missed row (ring_supply_sens is unmet at tt); the plot needs only the
# run's table, and plots.py stops when the run left none
tuning: setup
	signoff sim $(CONFIG) vco --corner tt --at temp=25 || echo "tuning: signoff sim exited non-zero (a missed row, or a failed run: see its log); the plot reads the run's table"
	$(PY) benches/plots.py tuning build/signoff/petring.sim.vco/spec/vco/tt_temp_25.0 docs/tuning.png \
	  "make tuning (signoff sim vco, tt 25 C), commit $$(git rev-parse --short HEAD)"

test: pytest signoff

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# benches/flow.py runs flow/run.sh (ORFS into the run folder, then flow/sta.tcl at each library corner)
flow: setup
	signoff sim $(CONFIG) flow --out build/flow

beh:
	mkdir -p build/beh && cd build/beh && ngspice -b ../../benches/loop_behavioural.sp

# `signoff sim` exits non-zero when a row is missed (ring_supply_sens and the supply stretch row
# are, as drawn too): the runs go on (the leading -), and the report script is the gate: it exits 1
# when any point of any run has no value
wire-report: setup
	-test -f $(WIRE_NOMINAL)/spec/values.csv || signoff sim $(CONFIG) $(WIRE_BENCHES) --corner tt,ss,ff --out $(WIRE_NOMINAL)
	-signoff sim $(CONFIG) $(WIRE_BENCHES) --corner tt,ss,ff --at wire_pump=2 --at wire_ring=2 --out build/wire2
	-signoff sim $(CONFIG) vco --corner ss --at res_scale=0.8 --at cap_scale=0.8 --out build/fc11_ss
	-signoff sim $(CONFIG) vco --corner ff --at res_scale=1.2 --at cap_scale=1.2 --out build/fc11_ff
	$(PY) benches/wire_report.py \
	  "the sign-off run (signoff run, or signoff sim of the same benches at tt, ss, ff)=$(WIRE_NOMINAL)" \
	  "\`signoff sim $(CONFIG) $(WIRE_BENCHES) --corner tt,ss,ff --at wire_pump=2 --at wire_ring=2\`=build/wire2" \
	  "Made by make wire-report at commit $$(git rev-parse --short HEAD)." \
	  "ss with R and C -20 %: \`signoff sim $(CONFIG) vco --corner ss --at res_scale=0.8 --at cap_scale=0.8\`=build/fc11_ss" \
	  "ff with R and C +20 %: \`signoff sim $(CONFIG) vco --corner ff --at res_scale=1.2 --at cap_scale=1.2\`=build/fc11_ff" \
	  > docs/wire-report.md

# DR-5 (design review): one lock point at ss, then the locked run with C1 started 0, +2 and -2 mV off;
# prints spe_ps of each and its move (recorded in docs/review.md)
dr5: setup
	$(PY) benches/wholeloop.py loop --corner ss --c1-offset-mv 0 2 -2 --workdir build/dr5

# DR-6 (design review): the lock point at ss and the model's parameters measured there with tables
# 0 to vdd, then the whole loop with fb 1 ns late for the model's settling time x 1.5 (230 cycles
# on e54baf5, 44 min on one core) against the model from the same start; per-cycle traces in
# build/dr6/dr6.txt, figures in build/dr6/loop_summary.txt (recorded in docs/review.md)
dr6: setup
	$(PY) benches/wholeloop.py dr6 --corner ss --workdir build/dr6

# The model's parameter files for the logic's bench, measured on the transistor benches (generated)
cases: setup
	for c in tt ss ff; do $(PY) benches/params.py --corner $$c --out tests/cases/params_$$c.json || exit 1; done
	$(MAKE) case-tables

# The logic's case tables with another oscillator table (CL-2): tt at -40 C, and FC-11's crossed
# passive spread at ss 125 C and ff -40 C; each the base file above with the vco bench's table
case-tables: setup
	signoff sim $(CONFIG) vco -j 1 --corner tt --at temp=-40 --out build/cases/vco_tt_cold
	signoff sim $(CONFIG) vco -j 1 --corner ss --at res_scale=0.8 --at cap_scale=0.8 --at temp=125 --out build/cases/vco_ss_crossed
	signoff sim $(CONFIG) vco -j 1 --corner ff --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40 --out build/cases/vco_ff_crossed
	$(PY) benches/logic.py vco-table build/cases/vco_tt_cold tests/cases/params_tt.json tests/cases/params_tt_cold.json tt_cold \
	  "signoff sim signoff/petring.toml vco -j 1 --corner tt --at temp=-40"
	$(PY) benches/logic.py vco-table build/cases/vco_ss_crossed tests/cases/params_ss.json tests/cases/params_ss_crossed.json ss_crossed \
	  "signoff sim signoff/petring.toml vco -j 1 --corner ss --at res_scale=0.8 --at cap_scale=0.8 --at temp=125"
	$(PY) benches/logic.py vco-table build/cases/vco_ff_crossed tests/cases/params_ff.json tests/cases/params_ff_crossed.json ff_crossed \
	  "signoff sim signoff/petring.toml vco -j 1 --corner ff --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40"

# The datasheet's generated figures (docs/datasheet.md between its markers) from a sign-off run's
# folder; RUNNAME names that run in the sheet
datasheet: setup
	@test -n "$(RUN)" -a -n "$(RUNNAME)" || { echo 'make datasheet RUN=<signoff run folder> RUNNAME="<which run>"'; exit 1; }
	$(PY) benches/datasheet.py $(RUN) "$(RUNNAME)"

# The mode-switch timing view (docs/mode-switch.png and its table in docs/datasheet.md): the RTL in
# Icarus closed around the model on each of MS_PARAMS (about 8 s of CPU a corner)
mode-switch: setup
	$(PY) benches/mode_switch.py --params $(MS_PARAMS) \
	  --run "make mode-switch (benches/mode_switch.py, RTL in Icarus with the model), commit $$(git rev-parse --short HEAD)"
