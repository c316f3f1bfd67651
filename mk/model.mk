# ------------------------------------------------------------------------------
# model.mk  real-number model, its bench binary and the staircase
# ------------------------------------------------------------------------------
MODEL_SRC    := model/jab_model.sv model/jab_model_bench.sv rtl/jab_ctrl.sv
MODEL_BIN    := build/model/Vjab_model_bench
MODEL_CFG    := benches/design/model.toml
STAIR_CORNERS ?= tt ss_cold ff_hot
comma        := ,
space        := $(subst ,, )

.PHONY: model-bin model-icarus model-bench staircase

# Verilator, because Icarus takes about 25 ms a model step; the Icarus build
# is kept to show that the model reads in both.
model-bin: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_SRC)
	rm -rf build/model && mkdir -p build/model
	verilator --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style -j 1 \
	    --top-module jab_model_bench -Mdir build/model/obj $(MODEL_SRC) > build/model/verilator.log 2>&1 \
	    || { tail -n 30 build/model/verilator.log; exit 1; }
	cp build/model/obj/Vjab_model_bench $@

model-icarus: $(MODEL_SRC)
	@mkdir -p build/model
	iverilog -g2012 -Wall -s jab_model_bench -o build/model/jab_model_bench.vvp $(MODEL_SRC)

# one corner of the model bench, as signoff runs it (MODEL_CORNER=ss_cold)
MODEL_CORNER ?= ss_cold
model-bench: $(MODEL_BIN)
	signoff sim $(MODEL_CFG) model --corner $(MODEL_CORNER)

# -10 to 0 dBm in 1 dB steps at each corner, into 1 Mohm and into 10 kohm
staircase: $(MODEL_BIN)
	signoff sim -j 3 --out build/signoff/model.staircase $(MODEL_CFG) staircase \
	    --corner $(subst $(space),$(comma),$(STAIR_CORNERS))
	python3 tools/staircase_record.py --png doc/model_staircase.png \
	    --record build/model/staircase.txt build/signoff/model.staircase/spec/staircase
