# ============================================================================
# Makefile               Stage study: ngspice runs and result tables
# ============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT must point at the installed SKY130 PDK)
endif

CHOSEN := a3

.PHONY: all runs tables clean

all:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory runs tables || exit 1; \
	echo "== make study took $$(( $$(date +%s) - start )) s"

runs:
	rm -rf work
	./run.sh

tables:
	CHOSEN=$(CHOSEN) ./tabulate.sh

clean:
	rm -rf work
