# Records of the behavioural model, too long for CI: the model's block figures from the
# whole circuit at every corner, then a CSV and a PNG of each record under doc/

MODEL_RUNS ?= build/model
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
MODEL_EXTRACTED := build/extracted/lectune_core_merged.spice

.PHONY: model-records model-blocks model-blocks-tt model-centre model-response model-im3 model-noise

# The records take the core's extraction as it stands; make core-extracted renews it.
$(MODEL_EXTRACTED):
	$(MAKE) core-extracted

# block figures at the five corners, from a power-up at codes 0, 8 and 15 each
model-blocks: deps sequencer $(MODEL_EXTRACTED)
	@mkdir -p $(MODEL_RUNS)
	@for corner in $(MODEL_CORNERS); do \
	  out=$(MODEL_RUNS)/$$corner; \
	  $(PYTHON) model/model_bench.py --corner $$corner --out $$out > $$out.txt || exit 1; \
	  echo "$$corner $$(grep -E '^centre_error_pct = ' $$out.txt)"; \
	done

# the same at tt with a .noise and a centre tone at each code
model-blocks-tt: deps sequencer $(MODEL_EXTRACTED)
	@mkdir -p $(MODEL_RUNS)
	$(PYTHON) model/model_bench.py --corner tt --records --out $(MODEL_RUNS)/tt_records > $(MODEL_RUNS)/tt_records.txt
	@grep -E '^centre_error_pct = ' $(MODEL_RUNS)/tt_records.txt

# centre against code, all 16 codes at the five corners
model-centre: model-blocks
	$(PYTHON) model/records.py centre --runs $(MODEL_RUNS)

# response at codes 0, 8 and 15 at tt
model-response: model-blocks-tt
	$(PYTHON) model/records.py response --runs $(MODEL_RUNS)/tt_records

# two-tone IM3 and input IP3 at the centre of codes 0, 8 and 15 at tt
model-im3: model-blocks-tt
	$(PYTHON) model/records.py im3 --runs $(MODEL_RUNS)/tt_records

# input noise against frequency at tt, codes 0 and 15
model-noise: model-blocks-tt
	$(PYTHON) model/records.py noise --runs $(MODEL_RUNS)/tt_records

model-records: model-centre model-response model-im3 model-noise
