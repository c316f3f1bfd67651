# ------------------------------------------------------------------------------
# cross.mk  crossing-corner runs outside CI
# ------------------------------------------------------------------------------
CROSS_CFG     := benches/design/cross.toml
CROSS_SIM     := signoff sim $(CROSS_CFG) -j 2
CROSS_CORNERS := ss_hot,ff_cold,ss_pbcs,ff_pwcs

.PHONY: cross cross-clamp cross-sens cross-start cross-lshift cross-trip cross-boost cross-limiter \
        cross-eff

cross: cross-clamp cross-sens cross-start cross-lshift cross-trip cross-boost cross-limiter

cross-clamp:
	$(CROSS_SIM) clamp support_clamp --corner $(CROSS_CORNERS) --out build/signoff/cross.clamp

# -10 dBm in 2x4 into 1 Mohm
cross-sens:
	$(CROSS_SIM) sens --corner $(CROSS_CORNERS) --out build/signoff/cross.sens

# start-up in 8x1, logic rail up and held at 0 V
cross-start:
	$(CROSS_SIM) startup coldstart --corner $(CROSS_CORNERS) --out build/signoff/cross.start

cross-lshift:
	$(CROSS_SIM) lshift --corner $(CROSS_CORNERS) --out build/signoff/cross.lshift

# five fixed seeds a corner, not the rows' thirty
cross-trip:
	$(CROSS_SIM) trip_pg trip_up --corner $(CROSS_CORNERS) --samples 5 --out build/signoff/cross.trip

cross-boost:
	$(CROSS_SIM) rect_boost --corner $(CROSS_CORNERS) --out build/signoff/cross.boost

# The deck has no logic rail, so signoff takes one corner a run.
cross-limiter:
	$(CROSS_SIM) rect_limiter --corner ss_hot --out build/signoff/cross.limiter.ss_hot
	$(CROSS_SIM) rect_limiter --corner ff_cold --out build/signoff/cross.limiter.ff_cold
	$(CROSS_SIM) rect_limiter --corner ss_pbcs --out build/signoff/cross.limiter.ss_pbcs
	$(CROSS_SIM) rect_limiter --corner ff_pwcs --out build/signoff/cross.limiter.ff_pwcs

# -5 dBm into 47 kohm, four groupings a corner (about 15 minutes a run)
cross-eff:
	$(CROSS_SIM) eff --corner $(CROSS_CORNERS) --out build/signoff/cross.eff
