# ------------------------------------------------------------------------------
# datasheet.mk  datasheet plots from the model and the whole run
# ------------------------------------------------------------------------------
DATASHEET_PARAMS ?= build/signoff/model.sim.model/spec/model/tt/model_params.txt
DATASHEET_WHOLE  ?= build/signoff/jabrect.sim.whole/spec/whole/tt
DATASHEET_STAIR  ?=

.PHONY: datasheet-plots

# The whole run's folder comes from make whole, and the parameter file from the
# model bench at tt (make model-bench MODEL_CORNER=tt). Set DATASHEET_STAIR to
# the staircase bench's folder to redraw its plot as well.
datasheet-plots: build/model/Vjab_model_bench
	python3 tools/datasheet_plots.py --params $(DATASHEET_PARAMS) --whole $(DATASHEET_WHOLE) \
	    $(if $(DATASHEET_STAIR),--staircase $(DATASHEET_STAIR)) --out doc
