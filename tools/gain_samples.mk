# ----------------------------------------------------------------------------
# gain_samples.mk : open-loop gain at the range ends on 20 samples
# ----------------------------------------------------------------------------
GAIN_SAMPLES := build/gain_samples

.PHONY: gain-samples
gain-samples: netlists layout
	rm -rf $(GAIN_SAMPLES)
	signoff sim signoff/telvane.toml gain --corner ss_cold,ff_hot --samples 20 \
	    --out $(GAIN_SAMPLES) > $(GAIN_SAMPLES).log 2>&1 || true
	$(PYTHON) tools/gain_samples.py $(GAIN_SAMPLES) | tee $(GAIN_SAMPLES).txt
