# frolock

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/frolock.toml
CORNER ?= tt

.PHONY: test unit signoff pending loop bench clean

# unit tests, whole sign-off run, open items
test: unit
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

# whole loop locking at one corner, with its plot
loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) -m frolock.plot_loop build/signoff/frolock.sim.loop/spec/loop/$(CORNER) doc/loop_$(CORNER).png

# one bench at one corner: make bench BENCH=vco_band CORNER=ss_hot
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
