# ============================================================================
# Makefile               Cell sizing and bench runs on the stand-ins
# ============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT must point at the installed SKY130 PDK)
endif

CASES  := ../../tests/cases
CELLS  := $(CASES)/preamp_bias_schematic.spice $(CASES)/preamp_stage_schematic.spice
TRIM   := $(CELLS) $(CASES)/preamp_stage5_schematic.spice
BENCH  := ../../benches
DAC    := $(CASES)/preamp_bias_schematic.spice $(CASES)/preamp_dac_schematic.spice

.PHONY: all sizing corners samples tables dac dac_sizing dac_corners dac_samples dac_tables trim trim_sizes trim_corners trim_samples trim_bandwidth trim_tables trim_short trim_drift clean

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

# ----------------------------------------------------------------------------
# Gain trim: size sweep at tt, then the chosen sizes at the corners and
# over 40 samples, with a plain stage 5 for the base
# ----------------------------------------------------------------------------

trim: trim_sizes trim_corners trim_samples trim_bandwidth trim_tables

trim_sizes:
	./trim_sizes.sh s1 4.8  8.3  15.5 9    5
	./trim_sizes.sh s2 5.4  9.3  15.5 9    5
	./trim_sizes.sh s3 5.25 9.35 17   10.2 5
	./trim_sizes.sh s4 5.25 9.35 17   10.2 8
	CORNERS="tt ss ff sscold" ./trim_sizes.sh s5 5.25 9.35 17.8 10.1 5
	CORNERS="tt ss ff sscold" ./trim_sizes.sh s6 5.25 9.35 17.8 10.1 8

trim_corners:
	mkdir -p work/inc
	sed -E 's/^xs5 .*/xs5 x5 y5 g5 pbo nbias vcas vddo 0 preamp_stage/' \
	    $(BENCH)/preamp_trim.sp > work/inc/trim_plain.sp
	./run.sh trim_plain work/inc/trim_plain.sp $(CELLS)
	./run.sh trim $(BENCH)/preamp_trim.sp $(TRIM)

trim_samples:
	./mc.sh mc_trim $(BENCH)/preamp_trim.sp $(TRIM)

trim_bandwidth:
	CORNERS="tt ss" ./run.sh trim_bandwidth trim_bandwidth.sp $(TRIM)

trim_tables:
	@./tabulate.sh trim_plain
	@./tabulate.sh trim

# ----------------------------------------------------------------------------
# Gain trim with segments at N4A's length, the drawn sizes last
# ----------------------------------------------------------------------------

trim_short:
	./trim_sizes.sh w1.8 1.5 1.5 15.6 9 8 3.1 1.8
	./trim_sizes.sh w2.0 1.5 1.5 15.6 9 8 3.1 2.0
	./trim_sizes.sh w2.2 1.5 1.5 15.6 9 8 3.1 2.2
	CORNERS="tt ss ff" ./trim_sizes.sh p8.2 1.5 1.5 16.6 8.2 8 3.3 2.0
	CORNERS="tt ss ff" ./trim_sizes.sh p8.4 1.5 1.5 16.6 8.4 8 3.3 2.0
	CORNERS="tt ss ff" ./trim_sizes.sh p8.6 1.5 1.5 16.6 8.6 8 3.3 2.0
	CORNERS="tt ss ff sscold" ./trim_sizes.sh drawn 1.5 1.5 16.6 8.3 8 3.3 2.0
	@for run in w1.8 w2.0 w2.2 p8.2 p8.4 p8.6 drawn; do ./tabulate.sh trim_$$run; done

# ----------------------------------------------------------------------------
# Gain trim: drift of the segment's and the partners' shares over the corners
# ----------------------------------------------------------------------------

trim_drift:
	CORNERS="tt ss ff" ./run.sh trim_drift trim_drift.sp
	@./tabulate.sh trim_drift

clean:
	rm -rf work
