# ----------------------------------------------------------------------------
# crossings.mk : shortest benches at the corner crossings, outside CI
# ----------------------------------------------------------------------------
# Each bench runs its crossings one after the other, because signoff sim
# empties the bench's folder at each call. The benches run side by side.

CROSSING_CONFIG  := crossings/crossings.toml
CROSSING_CORNERS := ss_hot ff_cold ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := ron noise stab start
CROSSING_DIR     := $(BUILD)/crossings

.PHONY: crossings $(CROSSING_BENCHES:%=crossing-%)

crossings: $(CROSSING_BENCHES:%=crossing-%)

$(CROSSING_BENCHES:%=crossing-%): crossing-%: deps seq layout
	@mkdir -p $(CROSSING_DIR)
	@for corner in $(CROSSING_CORNERS); do \
		signoff sim $(CROSSING_CONFIG) $* --corner $$corner > $(CROSSING_DIR)/$*.$$corner.log 2>&1; \
		echo "== $* $$corner"; grep -E '^$* ' $(CROSSING_DIR)/$*.$$corner.log; \
	done
