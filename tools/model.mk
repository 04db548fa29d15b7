# ----------------------------------------------------------------------------
# model.mk : long model records from model bench runs
# ----------------------------------------------------------------------------
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_TEMPS   := 0 27 70
MODEL_CORNER_PARAMS := $(MODEL_CORNERS:%=build/model/corner_%/params.json)
MODEL_TEMP_PARAMS   := $(MODEL_TEMPS:%=build/model/temp_%/params.json)

.PHONY: model-params model-codes model-mismatch model-plots
model-params: $(MODEL_CORNER_PARAMS)

# Each parameter file comes from a model bench run of its own, nominal.
build/model/corner_%/params.json: netlists
	@mkdir -p $(@D)
	signoff sim signoff/telvane.toml model --corner $* --out $(@D)/run > $(@D)/run.log 2>&1 \
	    || { cat $(@D)/run.log; exit 1; }
	cp $(@D)/run/spec/model/$*/model_params.json $@

build/model/temp_%/params.json: netlists
	@mkdir -p $(@D)
	signoff sim signoff/telvane.toml model --corner tt --at temp=$* --out $(@D)/run \
	    > $(@D)/run.log 2>&1 || { cat $(@D)/run.log; exit 1; }
	cp $(@D)/run/spec/model/tt_temp_$*.0/model_params.json $@

build/model/sweep_%/sweep.txt: netlists
	@mkdir -p $(@D)
	signoff sim signoff/telvane.toml sweep --corner $* --samples 0 --out $(@D)/run \
	    > $(@D)/run.log 2>&1 || { cat $(@D)/run.log; exit 1; }
	cp $(@D)/run/spec/sweep/$*/sweep.txt $@

model-codes: $(MODEL_TEMP_PARAMS)
	$(PYTHON) tools/model_records.py codes build/model/codes.txt $^

model-mismatch: $(MODEL_CORNER_PARAMS)
	$(PYTHON) tools/model_records.py mismatch build/model/mismatch.txt $^

model-plots: $(MODEL_CORNER_PARAMS) $(MODEL_TEMP_PARAMS) $(MODEL_CORNERS:%=build/model/sweep_%/sweep.txt)
	$(PYTHON) tools/model_records.py plot-error doc/img/model_error.png build/model \
	    $(MODEL_CORNER_PARAMS)
	$(PYTHON) tools/model_records.py plot-codes doc/img/model_codes.png $(MODEL_TEMP_PARAMS)
