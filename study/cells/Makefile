# ============================================================================
# Makefile               Cell sizing and bench runs on the stand-ins
# ============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT must point at the installed SKY130 PDK)
endif

CASES  := ../../tests/cases
CELLS  := $(CASES)/preamp_bias_schematic.spice $(CASES)/preamp_stage_schematic.spice
BENCH  := ../../benches
DAC    := $(CASES)/preamp_bias_schematic.spice $(CASES)/preamp_dac_schematic.spice

.PHONY: all sizing corners samples tables dac dac_sizing dac_corners dac_samples dac_tables clean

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

# ----------------------------------------------------------------------------
# Offset DAC: unit sizes, checks by device, bench at corners and samples
# ----------------------------------------------------------------------------

dac: dac_sizing dac_corners dac_samples dac_tables

dac_sizing:
	./mc.sh mc_dac_units dac_units.sp
	./mc.sh mc_dac_units_long dac_units_long.sp
	./run.sh dac_check dac_check.sp $(DAC)

dac_corners:
	./run.sh dac $(BENCH)/preamp_dac.sp $(DAC)

dac_samples:
	./mc.sh mc_dac $(BENCH)/preamp_dac.sp $(DAC)

dac_tables:
	@./units.sh dac_units
	@./units.sh dac_units_long
	@./tabulate.sh dac_check
	@./tabulate.sh dac

clean:
	rm -rf work
