# Datasheet

DATASHEET_REPORTS ?= build/signoff
DATASHEET_CORNERS := $(CORNER_tt) $(CORNER_ss) $(CORNER_ff)
RAMP_OUTPUTS ?= $(foreach corner,$(DATASHEET_CORNERS),$(DATASHEET_REPORTS)/adc/spec/ramp/$(corner)/ramp.json)
WAKE_OUTPUTS ?= $(foreach corner,$(DATASHEET_CORNERS),$(DATASHEET_REPORTS)/adc/spec/wake/$(corner))
MODEL_OUTPUT ?= $(DATASHEET_REPORTS)/adc/spec/model/$(CORNER_ss)/model.json

.PHONY: datasheet

# write the rows and plots of one sign-off run, named by LABEL
datasheet:
	@test -n "$(LABEL)" || { echo 'datasheet: name the run, as in make datasheet LABEL="signoff run of commit 1234abc, CI"' >&2; exit 1; }
	$(PYTHON) -m window_adc.datasheet --label "$(LABEL)" --reports $(DATASHEET_REPORTS)
	$(PYTHON) -m window_adc.plots --label "$(LABEL)" --ramp $(RAMP_OUTPUTS) --wake $(WAKE_OUTPUTS) $(if $(MODEL_OUTPUT),--model $(MODEL_OUTPUT))
