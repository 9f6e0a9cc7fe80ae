# ----------------------------------------------------------------------------
# Makefile : build, test and sign off the riegel front-end
# ----------------------------------------------------------------------------
BUILD  ?= build
CONFIG ?= signoff/riegel.toml
BENCH  ?= gain
CORNER ?= tt

.PHONY: all deps test bench signoff lock clean

all: seq

include mk/seq.mk
include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
include mk/records.mk
include mk/plots.mk

# what the tests and measurements import
deps:
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test: deps seq
	python3 -m pytest -q tests

bench: deps seq layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: seq layout
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf $(BUILD)
