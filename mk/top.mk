# ------------------------------------------------------------------------------
# top.mk  whole-array design runs outside CI
# ------------------------------------------------------------------------------
TOP_CFG := benches/design/top.toml

.PHONY: top-coldlines top-case1 top-step top-startdiag top-reset top-railfall

# DR-6: every switch line during a cold start, with mismatch
top-coldlines:
	signoff sim $(TOP_CFG) top_coldlines --corner tt --samples 5 -j 1 --out build/signoff/top.coldlines.tt

# second review, case 1: Vout in 8x1 and 4x2 at 0 dBm into 10 kohm
top-case1:
	signoff sim $(TOP_CFG) top_case1 --corner ss_cold --out build/signoff/top.case1.ss_cold

# second review, case 1: settled 8x1 stepped to 4x2 through the three lines
top-step:
	signoff sim $(TOP_CFG) top_step --corner ss_cold --out build/signoff/top.step.ss_cold

# node voltages over the first 3 us of a start-up at -5 dBm
top-startdiag:
	signoff sim $(TOP_CFG) top_startdiag --corner tt --out build/signoff/top.startdiag.tt

# DR-30: reset from 1x8 at 0 dBm, in join order and with all nine lines at once
top-reset:
	signoff sim $(TOP_CFG) top_reset --corner ss_cold,ff_hot -j 2 --out build/signoff/top.reset
	signoff sim $(TOP_CFG) top_reset --corner ss_cold,ff_hot --at order=0 -j 2 --out build/signoff/top.reset.all

# logic rail collapsing in 1x8 at 0 dBm, shifters holding on vboost
# Run fast and cold with bcs passives (ff_hot moved to 0 C), where the stress
# bench gives its highest Vout, vboost and device stress.
top-railfall:
	signoff sim $(TOP_CFG) top_reset --corner ff_hot --at temp=0 --at order=0 --at railfall=1 \
	  --out build/signoff/top.railfall
