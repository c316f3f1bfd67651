# ------------------------------------------------------------------------------
# rect.mk  rectifier path design benches
# ------------------------------------------------------------------------------
RECT_CFG := benches/design/rect.toml
# The benches have no logic rail, and signoff refuses a corner list on a deck without
# {vdd}, so each corner is its own run.
RECT_SIM := signoff sim $(RECT_CFG) -j 1

.PHONY: rect rect-stage rect-match rect-junction rect-limiter rect-power rect-power-slow rect-boost

rect: rect-stage rect-match rect-junction rect-limiter rect-power rect-boost

# one stage against rf peak at 0.28 uA
rect-stage:
	$(RECT_SIM) rect_stage --corner ss_cold --out build/signoff/rect.stage.ss_cold
	$(RECT_SIM) rect_stage --corner tt --out build/signoff/rect.stage.tt
	$(RECT_SIM) rect_stage --corner ff_hot --out build/signoff/rect.stage.ff_hot

# match Thevenin at rf, -10 dBm, array and limiter attached
rect-match:
	$(RECT_SIM) rect_match --corner ss_cold --out build/signoff/rect.match.ss_cold
	$(RECT_SIM) rect_match --corner tt --out build/signoff/rect.match.tt
	$(RECT_SIM) rect_match --corner ff_hot --out build/signoff/rect.match.ff_hot

# series gate in 2x4 at 0.28 uA
rect-junction:
	$(RECT_SIM) rect_junction --corner ss_cold --out build/signoff/rect.junction.ss_cold

# limiter swing at 0 dBm and power share at -10 dBm
rect-limiter:
	$(RECT_SIM) rect_limiter --corner ss_cold --out build/signoff/rect.limiter.ss_cold
	$(RECT_SIM) rect_limiter --corner ff_hot --out build/signoff/rect.limiter.ff_hot

# shares of the available power, branch by branch, at tt
rect-power:
	$(RECT_SIM) rect_power_m10 --corner tt --out build/signoff/rect.power_m10.tt
	$(RECT_SIM) rect_power_m5 --corner tt --out build/signoff/rect.power_m5.tt
	$(RECT_SIM) rect_power_0dbm --corner tt --out build/signoff/rect.power_0dbm.tt
	$(RECT_SIM) rect_power_start --corner tt --out build/signoff/rect.power_start.tt

# start-up at the slow corner, logic rail up and held at 0 V
rect-power-slow:
	$(RECT_SIM) rect_power_start --corner ss_cold --out build/signoff/rect.power_start.ss_cold
	$(RECT_SIM) rect_power_start_cold --corner ss_cold --out build/signoff/rect.power_start_cold.ss_cold

# boosted rail draw, bound and toggle charge
rect-boost:
	$(RECT_SIM) rect_boost --corner ss_cold --out build/signoff/rect.boost.ss_cold
	$(RECT_SIM) rect_boost --corner tt --out build/signoff/rect.boost.tt
	$(RECT_SIM) rect_boost --corner ff_hot --out build/signoff/rect.boost.ff_hot
