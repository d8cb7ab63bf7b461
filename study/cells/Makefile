# ============================================================================
# Makefile               Bias sizing and cell bench runs on the stand-ins
# ============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT must point at the installed SKY130 PDK)
endif

CASES  := ../../tests/cases
CELLS  := $(CASES)/preamp_bias_schematic.spice $(CASES)/preamp_stage_schematic.spice
BENCH  := ../../benches

.PHONY: all sizing corners samples tables clean

all: sizing corners samples tables

# ----------------------------------------------------------------------------
# Sizing: triode stack, MOS capacitors, device check
# ----------------------------------------------------------------------------

sizing:
	./stack.sh
	./run.sh mos_cap mos_cap.sp
	./run.sh units mos_units.sp $(CELLS)
	./run.sh check check.sp $(CELLS)

# ----------------------------------------------------------------------------
# Benches at the four corners and over 40 samples at tt
# ----------------------------------------------------------------------------

corners:
	./run.sh stage $(BENCH)/preamp_stage.sp $(CELLS)
	./run.sh bias $(BENCH)/preamp_bias.sp $(CELLS)

samples:
	./mc.sh mc_stage $(BENCH)/preamp_stage.sp $(CELLS)
	./mc.sh mc_bias $(BENCH)/preamp_bias.sp $(CELLS)

tables:
	@./tabulate.sh stage
	@./tabulate.sh bias

clean:
	rm -rf work
