# lectune build, tests and sign-off

PYTHON ?= python3
CODE ?= 8

.PHONY: all test signoff response cell-bench bandpass-bench noise-contrib clean
.DEFAULT_GOAL := all

include mk/sequencer.mk
include mk/gmid.mk

all: sequencer gmid

test: sequencer
	$(PYTHON) -m pytest -q tests

signoff: sequencer
	signoff run signoff/lectune.toml

# whole chain at the typical corner and one code, as a PNG
response: sequencer
	$(PYTHON) scripts/response.py --code $(CODE)

clean:
	rm -rf build spec
