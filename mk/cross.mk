# ------------------------------------------------------------------------------
# cross.mk  crossing-corner runs outside CI
# ------------------------------------------------------------------------------
CROSS_SIM     := signoff sim benches/design/cross.toml -j 2
CROSS_CORNERS := ss_hot,ff_cold,ss_pbcs,ff_pwcs

.PHONY: cross-clamp

cross-clamp:
	$(CROSS_SIM) clamp support_clamp --corner $(CROSS_CORNERS) --out build/signoff/cross.clamp
