# saved-band: build, benches and sign-off.
#   make          the main job: the typical-corner loop (bench loop at tt) and its plots
#   make test     the test command: build everything, `signoff run` on each configuration in signoff/, print
#                 signoff/pending
#   make tables   the gm/ID and delay tables that the blocks are sized from, at tt, ss and ff (build/tables/)
#   make sim-B    one bench B at tt through `signoff sim` (CORNER=ss for another corner)
#   make times    every bench timed with `signoff sim ... --corner ss`, one after another (DR9): build/times-ss.txt
#   make results  the figures of the last whole `signoff run`, as a table (tools/results.py)
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIGS := $(wildcard signoff/*.toml)
TOPS := $(filter-out %.limits.toml,$(foreach c,$(CONFIGS),$(if $(shell grep -l '^include' $(c)),$(c))))
CORNER ?= tt
CORNERS := tt ss ff

.PHONY: all test tables plots behavioural times results clean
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

test: tables
	status=0; for c in $(TOPS); do signoff run $$c || status=1; done; \
	echo "== signoff/pending (open items, each with its reason) =="; cat signoff/pending; exit $$status

BENCHES = $(shell awk '/^\[\[bench\]\]/{b=1; next} b && /^name =/{gsub(/"/, "", $$3); print $$3; b=0}' signoff/saved_band.*.toml)
times:
	mkdir -p build
	: > build/times-ss.txt
	for b in $(BENCHES); do s=$$(date +%s); signoff sim signoff/saved_band.toml $$b --corner ss > build/times-ss-$$b.log 2>&1 || echo "$$b failed, see build/times-ss-$$b.log"; \
	  echo "$$b $$(( $$(date +%s) - s )) s" | tee -a build/times-ss.txt; done

results:
	tools/results.py build/signoff/saved_band

clean:
	rm -rf build
