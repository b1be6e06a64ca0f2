# ---------------------------------------------------------------------------
# crossings.mk
# Block benches at the crossings of the specification's ranges
# ---------------------------------------------------------------------------

CROSSINGS         := crossings/crossings.toml
CROSSING_CORNERS  := ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_high,ss_passives_low,ff_passives_high
CROSSING_BENCHES  := ota1_gain ota1_noise ota2_gain switches comparator quantizer clock_gen dac_levels

.PHONY: crossings

crossings: $(VENV)/.done layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --samples 0 -j 2 --corner $(CROSSING_CORNERS) \
	        2>&1 | tee build/crossings/$$bench.log; \
	done
