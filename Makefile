# ------------------------------------------------------------------------------
# Makefile  Jabrect build, benches and sign-off
# ------------------------------------------------------------------------------
SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CONFIG      := signoff/jabrect.toml
CORE_CONFIG := signoff/jab_core.toml
MAIN_CORES  := $(shell nproc)
LEAVES := jab_dickson jab_substrate jab_swnet jab_match jab_limiter jab_boost jab_clamp jab_reservoir \
          jab_divider jab_hold jab_comp jab_lshift
TOP_NETS := rfin vout 0 vdd vref strobe hold ser0 ser1 ser2 parh0 parh1 parh2 parl0 parl1 parl2 pg_raw up_raw
STRESS_PAIRS := build/stress_pairs.spice
GEN_STRESS = python3 tools/gen_stress.py --root . --top circuits/jabrect.spice --cell jabrect \
             --instance xdut --nets "$(TOP_NETS)" --leaves $(LEAVES:%=circuits/%.spice) $(CORE_MERGED)

.PHONY: all build test tool-tests signoff whole pending stress-pairs

all: build

# ---- build ---------------------------------------------------------------------

# The stress bench's device list is generated from the circuits, never committed.
# The core's devices in it are those of its merged extraction, which the benches
# simulate, so the core is drawn and extracted first.
build: ctrl-vvp model-bin core-layout core-extract stress-pairs

stress-pairs: core-extract
	@mkdir -p build
	$(GEN_STRESS) --out $(STRESS_PAIRS)

# ---- tests ---------------------------------------------------------------------

tool-tests:
	python3 -m unittest discover -s tests/tools -v

test: build tool-tests rtl-test signoff

# The core's configuration runs as one more worker beside the main run's, one
# a core. Clean-clone CI took 59.1 minutes so and 61.9 minutes with the main
# run on all cores but one (doc/top.rst, section 4.12). Its log is printed
# when both are done. Both run even when one fails, and the pending list is
# printed after them.
signoff:
	@mkdir -p build
	status=0; \
	signoff run -j 1 $(CORE_CONFIG) > build/core_signoff.log 2>&1 & core_pid=$$!; \
	signoff run -j $(MAIN_CORES) $(CONFIG) || status=1; \
	wait $$core_pid || status=1; \
	echo; cat build/core_signoff.log; \
	echo; echo "==== signoff/pending ===="; cat signoff/pending; exit $$status

pending:
	cat signoff/pending

# ---- main job ------------------------------------------------------------------

whole: build
	signoff sim $(CONFIG) whole --corner tt

include $(sort $(wildcard mk/*.mk))
