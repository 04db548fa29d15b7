# ----------------------------------------------------------------------------
# crossings.mk : shortest bench of each block at the corner crossings
# ----------------------------------------------------------------------------
CROSS_CONFIG  := tools/crossings.toml
CROSS_CORNERS := ss_cold_reslow ff_hot_lowvdd ff_hot_reshigh fastp_cold fastp_hot \
                 fastn_cold fastn_hot
CROSS_BENCHES := mux_ron leak input boost dac sweep
CROSS_RUNS    := $(foreach bench,$(CROSS_BENCHES),$(foreach corner,$(CROSS_CORNERS),\
                 build/crossings/$(bench).$(corner).txt))

.PHONY: crossings
crossings: $(CROSS_RUNS)
	@cat $(CROSS_RUNS) > build/crossings/summary.txt
	@cat build/crossings/summary.txt

# A missed row is still a result, so only a run that prints no figure fails.
build/crossings/%.txt: netlists
	@mkdir -p build/crossings
	bench=$(firstword $(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	signoff sim $(CROSS_CONFIG) $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$*.run > $@.log 2>&1 || true; \
	grep -m1 "^$$bench $$corner:" $@.log > $@ || { cat $@.log; exit 1; }
