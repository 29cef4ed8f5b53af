# Haktap: make targets (the specification, section 4); results land in build/.
CORNER ?= tt
FIN ?= 4.8e9
TEMP ?= 105
STEP ?= phase
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODEL := build/model/haktap_model

.PHONY: test unit loop model standby line divider pump detector hold phbuf vcmon wake spacing noise sens servo rewrite spread freerun logic search wireload datasheet flow spemis

# what .ci/run calls: the model and logic built from source, the measurement tests, then signoff
# run whole on every configuration, then the list of what is still open
test: $(MODEL) unit
	@mkdir -p build/signoff && commit=$$(git describe --always --dirty) && \
	printf 'commit = %s\ndate = %s\nnproc = %s\n' "$$commit" "$$(date -u '+%Y-%m-%d %H:%M UTC')" "$$(nproc)" > build/signoff/run.txt
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; \
	echo "---- signoff/pending (open items, printed by CI)"; cat signoff/pending; exit $$status

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

$(MODEL): $(wildcard model/*.cpp model/*.h model/Makefile rtl/*.sv)
	$(MAKE) -C model

# the loop on transistors at one corner and input frequency, with the model's step beside it
loop: $(MODEL)
	signoff sim signoff/haktap.toml loop --corner $(CORNER) --at fin=$(FIN) --out build/signoff/loop_$(CORNER)

# model against transistors on the phase step (STEP=phase: the only step the loop run makes)
model: $(MODEL)
	@test "$(STEP)" = phase || { echo "make model: STEP=$(STEP): only STEP=phase is built"; exit 1; }
	signoff sim signoff/haktap.toml loop --corner $(CORNER) --at fin=$(FIN) --out build/signoff/model_step_$(CORNER)

# hold leakage on transistors, then sleep and wake on the model fitted at the same corner, then the
# core's standby power on transistors at the same corner and temperature
standby: $(MODEL)
	signoff sim signoff/haktap.toml hold --corner $(CORNER) --at temp=$(TEMP) --out build/signoff/standby_hold_$(CORNER)
	signoff sim signoff/haktap.toml model --corner $(CORNER) --at temp=$(TEMP) --out build/signoff/standby_model_$(CORNER)
	signoff sim signoff/haktap.toml standby --corner $(CORNER) --at temp=$(TEMP) --out build/signoff/standby_power_$(CORNER)

line divider pump detector hold phbuf vcmon wake spacing noise sens servo rewrite spread:
	signoff sim signoff/haktap.toml $@ --corner $(CORNER) --out build/signoff/$@_$(CORNER)

# the loop's static phase error under mismatch (outside CI): the loop bench at ss, 4.8 GHz with its core on
# one seed's offsets (HAKTAP_SEED), each seed in its own run folder one after another, every run's output kept
# beside it, failures too; then the table of all seeds (a failed or unsettled seed fails the target)
SEEDS ?= 1 2 3 4
spemis: $(MODEL)
	@mkdir -p build/signoff && commit=$$(git describe --always --dirty) && \
	for s in $(SEEDS); do \
	  echo "spemis: seed $$s"; rm -rf build/signoff/spemis_$$s; \
	  HAKTAP_SEED=$$s signoff sim signoff/haktap.toml loop --corner ss --at fin=4.8e9 --out build/signoff/spemis_$$s \
	    > build/signoff/spemis_$$s.txt 2>&1; rc=$$?; mkdir -p build/signoff/spemis_$$s; \
	  { cat build/signoff/spemis_$$s.txt; echo "sim_exit = $$rc"; echo "commit = $$commit"; } > build/signoff/spemis_$$s/sim.txt; \
	  rm -f build/signoff/spemis_$$s.txt; \
	done; \
	python3 tools/spemis.py $(foreach s,$(SEEDS),build/signoff/spemis_$(s)) --md build/signoff/spemis.md

# the servo free for 300 cycles on one seed of a spacing run (RUN=its run folder, SEED), against its held search (S-10)
SEED ?= 1
freerun:
	python3 bench/freerun.py $(RUN) $(SEED) --out build/freerun_$(SEED)

logic: $(MODEL)
	signoff sim signoff/haktap.toml logic --out build/signoff/logic

# the logic through the kit's stock OpenROAD flow, timed at its slow and fast corners
flow:
	signoff sim signoff/haktap.toml flow --out build/signoff/flow

# the directed search test of the logic around a stand-in loop (Icarus), beside the logic bench
search:
	mkdir -p build/rtl && iverilog -g2012 -o build/rtl/search tests/logic/search_tb.sv rtl/*.sv && vvp build/rtl/search | tee build/rtl/search.log
	@grep -q "^search_failures = 0$$" build/rtl/search.log

NOMINAL ?= build/signoff/haktap
# every row with the wire load doubled (ASAP7: no analog block is drawn), beside the nominal run
wireload: $(MODEL)
	-@test -f $(NOMINAL)/report.json || signoff run signoff/haktap.toml --out $(NOMINAL)
	-signoff run signoff/haktap.toml -D cwire=0.3e-15 --out build/signoff/wireload
	python3 tools/wireload.py $(NOMINAL) build/signoff/wireload --md build/signoff/wireload/margins.md --doc doc/wireload.md --commit "$$(git describe --always --dirty)"

# doc/datasheet.md and its PNG plots from the run of `make test` (RUN=folder for another), with the plotting
# package at its pinned version (tools/datasheet.py refuses any other: the PNGs are made byte for byte)
datasheet:
	@python3 -c "import matplotlib, PIL, sys; sys.exit(matplotlib.__version__ != '3.10.8' or PIL.__version__ != '11.3.0')" 2>/dev/null || \
	PIP_DISABLE_PIP_VERSION_CHECK=1 python3 -m pip install --quiet --no-cache-dir --root-user-action=ignore matplotlib==3.10.8 pillow==11.3.0
	python3 tools/datasheet.py $(RUN)
