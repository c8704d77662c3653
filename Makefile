# ----------------------------------------------------------------------------
# Makefile: build, benches and sign-off of saved-band
# ----------------------------------------------------------------------------
#   make          the main job: the typical-corner loop (bench loop at tt) and its plots
#   make test     the test command: build everything, the tests of the measurement code (tests/), `signoff run`
#                 on each configuration in signoff/, print signoff/pending
#   make cases    tests/cases/: the model's parameters at tt from a bench model run, and the shifted band tables
#   make tables   the gm/ID and delay tables that the blocks are sized from, at tt, ss and ff (build/tables/)
#   make sim-B    one bench B at tt through `signoff sim` (CORNER=ss for another corner)
#   make times    every bench timed with `signoff sim ... --corner ss`, one after another (DR9): build/times-ss.txt
#   make results  the figures of the last whole `signoff run`, as a table (tools/results.py)
#   make cal-corners  bench cal (the band calibration on transistors) at tt, ss and ff, recorded in doc/cal.md
#   make jitter-budget  bench model with its noise runs at CORNER (tt, ff: the rows read ss; doc/jitter.md)
#   make loop-convergence  bench loop's step run at its largest step and at half of it, at CORNER (doc/convergence.md)
#   make flow     sb_ctrl through the stock OpenROAD flow (bench flow outside signoff), into build/flow/
#   make pulse-plot  bench cp_pulse at tt and its plot, doc/plots/pulse_tt.png
#   make vreg-plot   bench vreg at tt, ss and ff and its plot, doc/plots/vreg.png
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIGS := $(wildcard signoff/*.toml)
TOPS := $(filter-out %.limits.toml,$(foreach c,$(CONFIGS),$(if $(shell grep -l '^include' $(c)),$(c))))
CORNER ?= tt
CORNERS := tt ss ff

.PHONY: all test tests cases tables plots behavioural times results clean
all: tables
	signoff sim signoff/saved_band.toml loop --corner tt
	signoff sim signoff/saved_band.toml osc --corner tt
	$(MAKE) plots

# The behavioural loop (behavioural pfd, pump, oscillator, divider) at tt, N = 20
behavioural:
	tools/hand tt bench/loop_behavioural.sp
	grep -E '^(spe_ps|settle_ns|locked)' build/hand/loop_behavioural-tt/run.log

# The committed plots (doc/plots/) are made by these scripts from the tt runs that `make` leaves.
plots:
	python3 bench/plot_tuning.py build/signoff/saved_band.sim.osc/spec/osc/tt doc/plots/tuning_tt.png
	python3 bench/plot_lock.py build/signoff/saved_band.sim.loop/spec/loop/tt doc/plots/lock_tt.png

# vreg's rejection and restart at tt, ss and ff (bench vreg) and the committed plot
.PHONY: vreg-plot
vreg-plot:
	# a missed row (vreg_power at ff) makes signoff sim exit 1: said, and the plot still drawn from its data; a run
	# that left no data stops the target at cp
	for c in $(CORNERS); do signoff sim signoff/saved_band.toml vreg --corner $$c || echo "vreg-plot: a row missed at $$c"; \
	  mkdir -p build/vreg-plot/$$c; \
	  cp build/signoff/saved_band.sim.vreg/spec/vreg/$$c/vreg_ac.txt build/signoff/saved_band.sim.vreg/spec/vreg/$$c/vreg_tran.txt build/vreg-plot/$$c/; done
	python3 bench/plot_vreg.py build/vreg-plot doc/plots/vreg.png

# The pump under a pulse train at tt (bench cp_pulse) and its committed plot
.PHONY: pulse-plot
pulse-plot:
	signoff sim signoff/saved_band.toml cp_pulse --corner tt
	python3 bench/plot_pulse.py build/signoff/saved_band.sim.cp_pulse/spec/cp_pulse/tt doc/plots/pulse_tt.png

tables: $(foreach c,$(CORNERS),build/tables/gmid-$(c).txt build/tables/delay-$(c).txt)

build/tables/gmid-%.txt: tables/gmid.sp tools/hand
	tools/hand $* $<
	mkdir -p $(@D)
	cp build/hand/gmid-$*/gmid.txt $@
	grep -E '^(id_|gmid_)' build/hand/gmid-$*/run.log > $@.anchors

build/tables/delay-%.txt: tables/delay.sp tools/hand
	tools/hand $* $<
	mkdir -p $(@D)
	grep -E '^(tpd|tr)_' build/hand/delay-$*/run.log | awk '{print $$1, $$3}' > $@

# The oscillator's generated decks (bench osc and osc_supply) from their generator
.PHONY: osc-decks
osc-decks:
	python3 bench/osc_gen.py > bench/osc.sp
	python3 bench/osc_gen.py supply > bench/osc_supply.sp

sim-%:
	signoff sim signoff/saved_band.toml $* --corner $(CORNER)

# the tests of the measurement code, before the sign-off run
tests:
	python3 -m pytest -q tests

test: tables tests model model-test
	status=0; for c in $(TOPS); do signoff run $$c || status=1; done; \
	echo "== signoff/pending (open items, each with its reason) =="; cat signoff/pending; exit $$status

BENCHES = $(shell awk '/^\[\[bench\]\]/{b=1; next} b && /^name =/{gsub(/"/, "", $$3); print $$3; b=0}' signoff/saved_band.*.toml)
times:
	mkdir -p build
	: > build/times-ss.txt
	for b in $(BENCHES); do s=$$(date +%s); signoff sim signoff/saved_band.toml $$b --corner ss > build/times-ss-$$b.log 2>&1 || echo "$$b failed, see build/times-ss-$$b.log"; \
	  echo "$$b $$(( $$(date +%s) - s )) s" | tee -a build/times-ss.txt; done

# tests/cases/model_tt.json from a bench model run at tt, and the band tables shifted out of the bank; the
# parameter file is written once every measurement has passed, so it stands when only a row is missed (jitter)
MODEL_TT_RUN := build/signoff/saved_band.sim.model/spec/model/tt
cases:
	signoff sim signoff/saved_band.toml model --corner tt || test -f $(MODEL_TT_RUN)/params.json
	python3 tools/cases.py $(MODEL_TT_RUN)/params.json tests/cases

results:
	tools/results.py build/signoff/saved_band

clean:
	rm -rf build

# ---- bench cal: the band calibration on transistors (bench/cal/cal.toml; not a CI bench, for its cost) ----
#   make cal-corners   bench cal at tt, ss and ff, one after the other:
#                      build/cal-CORNER.txt (all that the bench printed) and build/cal-CORNER.time (/usr/bin/time -v:
#                      wall time, user and system CPU); the results, failures too, are recorded in doc/cal.md
#   make cal-CORNER    one corner
CAL_CORNERS := tt ss ff
.PHONY: cal-corners cal-tt cal-ss cal-ff
cal-corners:
	status=0; for c in $(CAL_CORNERS); do $(MAKE) --no-print-directory cal-$$c || status=1; done; exit $$status

cal-tt cal-ss cal-ff: cal-%:
	mkdir -p build
	status=0; /usr/bin/time -v -o build/cal-$*.time signoff sim bench/cal/cal.toml cal --corner $* \
	  > build/cal-$*.txt 2>&1 || status=$$?; \
	grep -E '^(cal |row cal)' build/cal-$*.txt || true; \
	grep -E 'Elapsed|User time|System time' build/cal-$*.time || true; \
	test $$status = 0 || echo "bench cal at $* failed (exit $$status): see build/cal-$*.txt"; exit $$status

# ---- bench loop's convergence pair (R5-3; not a CI bench) ----
#   make loop-convergence CORNER=tt   cal, fit and the step run at TMAX_SETTLE and at half of it, side by side
#                      (bench loop with --at convergence=1; two ngspice processes), in its own folder so that
#                      corners can run at once: build/loop-convergence-CORNER.txt (all that the bench printed) and
#                      .time (/usr/bin/time: user, system CPU and wall, s); the pair is recorded in doc/convergence.md
.PHONY: loop-convergence
loop-convergence: model
	mkdir -p build
	status=0; /usr/bin/time -f '%U %S %e' -o build/loop-convergence-$(CORNER).time \
	  signoff sim signoff/saved_band.toml loop --corner $(CORNER) --at convergence=1 \
	  --out build/signoff/loop-convergence-$(CORNER) > build/loop-convergence-$(CORNER).txt 2>&1 || status=$$?; \
	grep -E '^loop ' build/loop-convergence-$(CORNER).txt | tr ' ' '\n' | grep -E '^cv_' || true; \
	cat build/loop-convergence-$(CORNER).time; \
	grep -q 'cv_converged' build/loop-convergence-$(CORNER).txt || { echo "the pair at $(CORNER) did not finish: see build/loop-convergence-$(CORNER).txt"; exit 1; }

# ---- logic: sb_ctrl lint, synthesis check, benches ----
#   make rtl          verilator --lint-only -Wall and a Yosys synth run of sb_ctrl (build/logic/)
#   make logic        the logic bench as signoff runs it: Icarus reset test and the bench around the model
RTL_SRCS := $(addprefix rtl/,sb_sync2.sv sb_rstsync.sv sb_wraps.sv sb_refwd.sv sb_regs.sv sb_lockdet.sv sb_refloss.sv sb_cal.sv sb_seq.sv sb_ctrl.sv)
MODEL_INC ?= model
.PHONY: rtl logic logic-build
rtl: $(RTL_SRCS)
	mkdir -p build/logic
	verilator --lint-only -Wall --top-module sb_ctrl $(RTL_SRCS)
	yosys -q -l build/logic/synth.log -p "read_slang $(RTL_SRCS) --top sb_ctrl; synth -top sb_ctrl -flatten; check -assert; stat"
	grep -E '^ +[0-9]+ +cells$$' build/logic/synth.log | tail -1

LOGIC_OBJ ?= build/logic/bench
$(LOGIC_OBJ)/logic_bench: $(RTL_SRCS) bench/logic/bench.cpp $(wildcard $(MODEL_INC)/*.hpp)
	mkdir -p $(LOGIC_OBJ)
	verilator --cc --exe --build -j 2 --x-assign unique --x-initial unique --top-module sb_ctrl \
	  --Mdir $(LOGIC_OBJ) -o logic_bench -CFLAGS "-std=c++17 -O2 -I$(abspath $(MODEL_INC))" \
	  $(RTL_SRCS) bench/logic/bench.cpp > $(LOGIC_OBJ)/build.log 2>&1 || { tail -30 $(LOGIC_OBJ)/build.log; exit 1; }

logic-build: $(LOGIC_OBJ)/logic_bench

logic: logic-build
	signoff sim signoff/saved_band.toml logic --corner tt

# ---- model: the C++17 loop model around the Verilated sb_ctrl (built in model/build/, not committed) ----
#   make model        model/build/sbmodel (modes in doc/interfaces.md, section "Loop model")
#   make model-test   the model's tests with known answers (model/test_model.cpp, tests/cases/model_*)
#   make model-plot PARAMS=RUN/params.json [MODEL_N=20]   doc/plots/coldstart_CORNER.png from bench model's file
#   make noise-plot PARAMS=RUN/params.json   doc/plots/phase_noise_CORNER.png: the jitter budget by source and
#                     the supply line (1 mV rms of vdd noise through vreg)
MODEL_RTL = $(wildcard rtl/*.sv)
MODEL_CXX = g++ -std=c++17 -O2 -Wall
VL_ROOT = $(shell verilator --getenv VERILATOR_ROOT)
VL_INC = -isystem model/build/vl -isystem $(VL_ROOT)/include -isystem $(VL_ROOT)/include/vltstd
.PHONY: model model-test model-plot noise-plot
MODEL_N ?= 20
model: model/build/sbmodel

model/build/vl/Vsb_ctrl__ALL.a: $(MODEL_RTL)
	rm -rf model/build/vl && mkdir -p model/build/vl
	verilator --cc --build -j 2 --top-module sb_ctrl -Wno-fatal -Mdir model/build/vl \
	  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" -CFLAGS -std=c++17 $(MODEL_RTL)

model/build/sbmodel: model/sbmodel.cpp $(wildcard model/*.hpp) model/build/vl/Vsb_ctrl__ALL.a
	$(MODEL_CXX) -I model $(VL_INC) model/sbmodel.cpp model/build/vl/Vsb_ctrl__ALL.a \
	  model/build/vl/libverilated.a -pthread -o $@

model/build/test_model: model/test_model.cpp $(wildcard model/*.hpp)
	mkdir -p model/build
	$(MODEL_CXX) -I model model/test_model.cpp -o $@

model-test: model/build/sbmodel model/build/test_model
	model/build/test_model model/build/sbmodel tests/cases

model-plot: model/build/sbmodel
	test -n "$(PARAMS)" || { echo "make model-plot PARAMS=RUN/params.json (bench model's run folder)"; exit 1; }
	mkdir -p build/model
	c=$$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["corner"])' $(PARAMS)); \
	model/build/sbmodel $(PARAMS) coldstart --n $(MODEL_N) --k 16 --csv build/model/coldstart-$$c.csv \
	  --log build/model/coldstart-$$c.log; \
	g=$$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1])).get("generated", "parameters"))' $(PARAMS)); \
	python3 model/plot_coldstart.py build/model/coldstart-$$c.csv doc/plots/coldstart_$$c.png \
	  "model cold start, N = $(MODEL_N), k = 16, phase 0: $$g"

noise-plot: model/build/sbmodel
	test -n "$(PARAMS)" || { echo "make noise-plot PARAMS=RUN/params.json (bench model's run folder)"; exit 1; }
	mkdir -p build/model
	c=$$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["corner"])' $(PARAMS)); \
	model/build/sbmodel $(PARAMS) jitter --csv build/model/jitter-$$c.csv --log build/model/jitter-$$c.log; \
	g=$$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1])).get("generated", "parameters"))' $(PARAMS)); \
	python3 model/plot_noise.py build/model/jitter-$$c.csv doc/plots/phase_noise_$$c.png \
	  "phase noise by source, N = 20, an estimate from the ISF and .noise: $$g"

# ---- the jitter budget at a corner whose rows do not read it (bench model's noise runs: ss in CI) ----
#   make jitter-budget CORNER=tt   bench model at CORNER with its noise runs (`--at jitter=1`) through signoff sim,
#                                  into build/jitter-CORNER/ (the datasheet's jitter at tt and ff); wall and CPU in
#                                  build/jitter-CORNER.time
.PHONY: jitter-budget
jitter-budget: model/build/sbmodel
	mkdir -p build
	/usr/bin/time -f '%U %S %e' -o build/jitter-$(CORNER).time \
	  signoff sim signoff/saved_band.toml model --corner $(CORNER) --at jitter=1 --out build/jitter-$(CORNER)
# ---- flow: sb_ctrl through the kit's stock OpenROAD flow (bench/flow/) ----
#   make flow         bench flow outside signoff, into build/flow/ (flow.log, sta_slow.rpt, sta_fast.rpt, the
#                     flow's logs/, reports/, results/); the figures on stdout and in build/flow/figures.txt
#   make flow-plot [FLOW_RUN=DIR]   doc/plots/flow_routed.png from a run's 6_final.gds (bench/flow/plot_routed.py;
#                     FLOW_RUN is the run folder, build/flow by default, or signoff's spec/flow/tt)
FLOW_RUN ?= build/flow
.PHONY: flow flow-plot
flow:
	mkdir -p build/flow
	python3 bench/flow/run.py | tee build/flow/figures.txt

flow-plot:
	$${PYTHON_EXE:-python3} bench/flow/plot_routed.py $(FLOW_RUN)/results/asap7/sb_ctrl/base/6_final.gds doc/plots/flow_routed.png
