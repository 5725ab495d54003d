# gauge-sgp. `make cards` makes the cards with the machine's kit; `make test` passes the tests and
# the sign-off (what .ci/run calls). `make bench` times the fit (a benchmark, never a test).

CARGO ?= cargo
BIN := target/release/gauge-sgp
CONFIGS := pnp_05v5_W0p68L0p68 pnp_05v5_W3p40L3p40

.PHONY: build cards test signoff bench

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

# signoff run on each configuration whose corners file lists a corner; none at all fails.
signoff:
	@ran=0; for c in $(CONFIGS); do \
	  f=build/cards/sky130_fd_pr__$$c/corners.toml; \
	  if grep -q '^\[\[corner\]\]' $$f; then signoff run signoff/$$c.toml || exit 1; ran=1; \
	  else echo "signoff/$$c.toml: no card written, so no corner; its gauge-sgp:cards rows stand"; fi; \
	done; [ $$ran = 1 ] || { echo "no configuration had a corner: nothing was signed off"; exit 1; }

bench: build
	bash scripts/bench.sh
