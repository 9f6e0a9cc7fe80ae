# ----------------------------------------------------------------------------
# plots.mk : the datasheet's PNG plots from a finished sign-off run
# ----------------------------------------------------------------------------
# PLOT_RUN may name several run folders, as the folders of signoff sim, and
# each bench is read from the first that holds it.

PLOT_RUN ?= $(BUILD)/signoff/riegel

.PHONY: plots

plots: deps
	python3 doc/plots.py $(PLOT_RUN) --out doc
