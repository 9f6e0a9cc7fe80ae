# ----------------------------------------------------------------------------
# Makefile : build, test and sign off the riegel front-end
# ----------------------------------------------------------------------------
BUILD  ?= build
CONFIG ?= signoff/riegel.toml
BENCH  ?= gain
CORNER ?= tt

.PHONY: all test bench signoff lock clean

all: seq

include mk/seq.mk
include mk/layout.mk

test: seq
	python3 -m pytest -q tests

bench: seq
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: seq
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf $(BUILD)
