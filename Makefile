# Haktap: make targets (the specification, section 4). Everything runs through the project's
# sign-off command `signoff` on signoff/haktap.toml; results land in build/.
CORNER ?= tt
FIN ?= 4.8e9
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test loop line divider pump detector hold phbuf vcmon wireload standby model datasheet

# what .ci/run calls: every configuration, whole, then the list of what is still open
test:
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; \
	echo "---- signoff/pending (open items, printed by CI)"; cat signoff/pending; exit $$status

# the loop on transistors at one corner and input frequency, printing its rows
loop:
	signoff sim signoff/haktap.toml loop --corner $(CORNER) --at fin=$(FIN) --out build/signoff/loop_$(CORNER)

line divider pump detector hold phbuf vcmon:
	signoff sim signoff/haktap.toml $@ --corner $(CORNER) --out build/signoff/$@_$(CORNER)

# every row with the wire load doubled (ASAP7: no analog block is drawn)
wireload:
	signoff run signoff/haktap.toml -D cwire=0.3e-15 --out build/signoff/wireload

standby model datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1
