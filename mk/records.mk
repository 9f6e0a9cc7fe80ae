# ----------------------------------------------------------------------------
# records.mk : long records of the real-number model, outside CI
# ----------------------------------------------------------------------------
# Each record runs model/model_tb.sv with the model's defaults, the fit of
# the typical corner, and keeps its figures in $(RECORD_DIR)/RECORD.txt.
# The 60 s record takes about 25 CPU minutes.

RECORD_DIR := $(BUILD)/records
RECORDS    := sine long ecg

.PHONY: records $(RECORDS:%=record-%)

records: $(RECORDS:%=record-%)

$(RECORDS:%=record-%): record-%: deps
	@mkdir -p $(RECORD_DIR)
	python3 -m riegel.records $* --folder $(RECORD_DIR)/$* > $(RECORD_DIR)/$*.txt
	@cat $(RECORD_DIR)/$*.txt

# the ECG source is generated, and committed with its generator
tests/cases/ecg.txt: tests/cases/ecg.py
	python3 tests/cases/ecg.py
