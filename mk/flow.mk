# ------------------------------------------------------------------------------
# flow.mk  controller through the kit's flow, by hand
# ------------------------------------------------------------------------------
FLOW_OUT := build/flow

.PHONY: flow flow-png

# The same script as the bench, on one core, into build/flow. Its figures are
# kept in build/flow/figures.txt.
flow:
	@mkdir -p $(FLOW_OUT)
	python3 tools/flow_bench.py --out $(FLOW_OUT) | tee $(FLOW_OUT)/figures.txt

# Picture of the last routed controller for the datasheet.
flow-png:
	klayout -zz -r flow/routed_png.py \
	    -rd gds=$(FLOW_OUT)/orfs/results/ihp-sg13g2/jab_ctrl/base/6_final.gds \
	    -rd png=doc/jab_ctrl_routed.png
