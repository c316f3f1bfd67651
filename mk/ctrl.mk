# ------------------------------------------------------------------------------
# ctrl.mk  controller build, Icarus benches and d_cosim smoke run
# ------------------------------------------------------------------------------
CTRL_RTL     := rtl/jab_ctrl.sv rtl/jab_ctrl_cosim.sv
CTRL_TB      := tests/rtl/jab_ctrl_tb.sv
CTRL_SMOKE   := build/signoff/ctrl.sim.ctrl_smoke/spec/ctrl_smoke/tt/run.log

# ivlng loads libvvp and ivlng.vpi from the ngspice installation at run time,
# so they are checked here and never copied into the project.
NGSPICE_LIBDIR ?= $(abspath $(dir $(shell command -v ngspice))../lib/ngspice)

.PHONY: ctrl-vvp rtl-test rtl-bench ctrl-smoke

ctrl-vvp: build/jab_ctrl.vvp

build/jab_ctrl.vvp: $(CTRL_RTL)
	@mkdir -p build
	@for f in ivlng.so ivlng.vpi libvvp.so; do \
	    test -f $(NGSPICE_LIBDIR)/$$f || { echo "missing $(NGSPICE_LIBDIR)/$$f"; exit 1; }; \
	done
	iverilog -g2012 -Wall -s jab_ctrl_cosim -o $@ $(CTRL_RTL)

build/jab_ctrl_tb.vvp: $(CTRL_TB) rtl/jab_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s jab_ctrl_tb -o $@ $(CTRL_TB) rtl/jab_ctrl.sv

rtl-test: build/jab_ctrl_tb.vvp
	vvp -n build/jab_ctrl_tb.vvp | tee build/jab_ctrl_tb.log
	tail -n 1 build/jab_ctrl_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$'

# The bench around the model and the reset test, as signoff's bench rtl runs
# them (output in build/rtl_bench)
rtl-bench:
	python3 tools/rtl_bench.py

# The smoke run's own figures are checked, since it has no locked row.
ctrl-smoke: build/jab_ctrl.vvp
	signoff sim benches/design/ctrl.toml ctrl_smoke --corner tt
	awk -F' = ' ' \
	    $$1 == "reset_8x1"        { seen++; ok += ($$2 == 1) } \
	    $$1 == "t_first_probe_us" { seen++; ok += ($$2 > 3.849 && $$2 < 3.853) } \
	    $$1 == "strobe_period_ns" { seen++; ok += ($$2 > 799 && $$2 < 801) } \
	    $$1 == "split_dead_ns"    { seen++; ok += ($$2 > 199 && $$2 < 201) } \
	    $$1 == "join_dead_ns"     { seen++; ok += ($$2 > 199 && $$2 < 201) } \
	    $$1 == "split_dead2_ns"   { seen++; ok += ($$2 > 199 && $$2 < 201) } \
	    $$1 == "join_dead2_ns"    { seen++; ok += ($$2 > 199 && $$2 < 201) } \
	    $$1 == "cfg_after_keep"   { seen++; ok += ($$2 == 1) } \
	    $$1 == "end_4x2"          { seen++; ok += ($$2 == 1) } \
	    $$1 == "kept_steps"       { seen++; ok += ($$2 == 1) } \
	    END { print "ctrl-smoke:", ok + 0, "of 10 checks passed"; exit !(seen == 10 && ok == 10) }' \
	    $(CTRL_SMOKE)
