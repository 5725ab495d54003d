# =============================================================================
# Makefile    Cards, tests and sign-off of gauge-sgp
# =============================================================================

CARGO   ?= cargo
BIN     ?= target/release/gauge-sgp
CONFIGS := pnp_05v5_W0p68L0p68 pnp_05v5_W3p40L3p40 pnp_05v5_W0p68L0p68-temp pnp_05v5_W3p40L3p40-temp
LOGS    := build/signoff-logs

.PHONY: build cards test signoff bench samples table floor

build:
	$(CARGO) build --release --locked

# Exit 1 of the fit (some card missed) still leaves every written card and the list of misses.
cards: build
	$(BIN) fit; s=$$?; [ $$s -le 1 ] || exit $$s

test: build
	$(CARGO) test --release --locked
	$(MAKE) cards
	$(BIN) check-pending
	$(MAKE) signoff
	@echo "== signoff/pending (what is unmet or not built) =="
	@cat signoff/pending

# A configuration with no corner can't run its faults, so it fails the target when it holds one.
# The 25 C configurations take corners.toml, the -temp ones corners-temp.toml.
signoff:
	@mkdir -p $(LOGS); ran=0; for c in $(CONFIGS); do \
	  d=$${c%-temp}; f=build/cards/sky130_fd_pr__$$d/corners.toml; \
	  [ $$c = $$d ] || f=build/cards/sky130_fd_pr__$$d/corners-temp.toml; \
	  if [ -f $$f ] && grep -q '^\[\[corner\]\]' $$f; then \
	    signoff run signoff/$$c.toml > $(LOGS)/$$c.log 2>&1; s=$$?; cat $(LOGS)/$$c.log; \
	    [ $$s -eq 0 ] || { echo "signoff/$$c.toml: signoff run exited with $$s"; exit 1; }; \
	    $(BIN) verdict --config $$c --log $(LOGS)/$$c.log || exit 1; ran=1; \
	  elif grep -q '^\[\[fault\]\]' signoff/$$c.toml; then \
	    echo "signoff/$$c.toml holds faults and has no corner in $$f, so its faults can't run"; exit 1; \
	  else echo "signoff/$$c.toml: no card written, so no corner in $$f; its gauge-sgp:cards rows stand"; fi; \
	done; [ $$ran = 1 ] || { echo "no configuration had a corner: nothing was signed off"; exit 1; }

bench: build
	bash scripts/bench.sh

samples: build
	bash scripts/samples.sh

# reads a finished build/ and runs nothing
table:
	bash scripts/table.sh build

# the floor of every missed card of the last fit and of both tt cards (architecture section 5b)
floor: build
	bash scripts/floor.sh
