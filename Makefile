# ============================================================================
# Makefile               Build, sign off and test foyer-mirrorkit
# ============================================================================

CARGO     ?= cargo
MIRRORKIT := target/release/mirrorkit
CONFIGS   := signoff/primitives.toml signoff/preamp.toml

.PHONY: all build signoff crossings test check-layout views-unchanged clean

all: build

# ----------------------------------------------------------------------------
# Views of every cell
# ----------------------------------------------------------------------------

build:
	$(CARGO) build --release --locked
	rm -rf build/gds build/spice build/lef
	$(MIRRORKIT) build --out build

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: build
	@for config in $(CONFIGS); do \
		start=$$(date +%s); \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
		echo "== signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

# ----------------------------------------------------------------------------
# Crossing study
# ----------------------------------------------------------------------------

# Run by hand only. Neither test nor signoff depends on it, so CI never runs it.
# The primitives and the strip are two runs, and a miss in the first still
# lets the second run.
crossings: build
	@status=0; \
	signoff run signoff/crossings.toml || status=1; \
	signoff run signoff/crossings_preamp.toml || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test:
	@start=$$(date +%s); \
	$(CARGO) test --release --locked || exit 1; \
	echo "== cargo test took $$(( $$(date +%s) - start )) s"
	$(MAKE) check-layout
	$(MAKE) signoff

# ----------------------------------------------------------------------------
# Rail and guard-ring check of the strip
# ----------------------------------------------------------------------------

check-layout: build
	$(MIRRORKIT) check-layout build/gds/preamp.gds

# ----------------------------------------------------------------------------
# Views against those of another commit
# ----------------------------------------------------------------------------

# Run by hand, as in make views-unchanged BASE=COMMIT, after a change that must keep
# every GDS, SPICE and LEF as it was.
views-unchanged:
	@test -n "$(BASE)" || { echo "views-unchanged: give the commit as BASE=COMMIT"; exit 2; }
	CARGO=$(CARGO) scripts/views_unchanged.sh $(BASE)

clean:
	rm -rf build target

# ----------------------------------------------------------------------------
# Stage study
# ----------------------------------------------------------------------------

# Run by hand only, about half an hour on six ngspice workers.
.PHONY: study
study:
	$(MAKE) -C study
