# ------------------------------------------------------------------------------
# cross.mk  crossing-corner runs outside CI
# ------------------------------------------------------------------------------
CROSS_CFG     := benches/design/cross.toml
CROSS_SIM     := signoff sim $(CROSS_CFG) -j 2
CROSS_CORNERS := ss_hot,ff_cold,ss_pbcs,ff_pwcs
comma         := ,

.PHONY: cross cross-clamp cross-sens cross-start cross-lshift cross-trip cross-boost cross-limiter \
        cross-eff cross-eff902 cross-stress cross-sens15 cross-overhead cross-whole

cross: cross-clamp cross-sens cross-start cross-lshift cross-trip cross-boost cross-limiter

cross-clamp:
	$(CROSS_SIM) clamp support_clamp --corner $(CROSS_CORNERS) --out build/signoff/cross.clamp

# The rf decks pick their starting Vout (cix) from the logic rail, which does not
# tell the crossing corners apart. Each run therefore starts from the normal corner
# whose passives it shares: cix=0 (ss_cold) for wcs, cix=2 (ff_hot) for bcs. Only
# ff_pwcs needs it in sens, where from the ff_hot start Vout was still falling by
# 1.3% at the 9 us cap.

# -10 dBm in 2x4 into 1 Mohm
cross-sens:
	$(CROSS_SIM) sens --corner ss_hot,ff_cold,ss_pbcs --out build/signoff/cross.sens
	$(CROSS_SIM) sens --corner ff_pwcs --at cix=0 --out build/signoff/cross.sens.ff_pwcs

# start-up in 8x1, logic rail up and held at 0 V
cross-start:
	$(CROSS_SIM) startup coldstart --corner $(CROSS_CORNERS) --out build/signoff/cross.start

cross-lshift:
	$(CROSS_SIM) lshift --corner $(CROSS_CORNERS) --out build/signoff/cross.lshift

# thirty fixed seeds a corner (about 7 minutes in all)
cross-trip:
	$(CROSS_SIM) trip_pg trip_up --corner $(CROSS_CORNERS) --out build/signoff/cross.trip

cross-boost:
	$(CROSS_SIM) rect_boost --corner $(CROSS_CORNERS) --out build/signoff/cross.boost

# The deck has no logic rail, so signoff takes one corner a run.
cross-limiter:
	for corner in $(subst $(comma), ,$(CROSS_CORNERS)); do \
	  $(CROSS_SIM) rect_limiter --corner $$corner --out build/signoff/cross.limiter.$$corner; \
	done

# the whole circuit at 0 dBm with the controller, one corner a run (about 20
# minutes each)
cross-whole:
	for corner in $(subst $(comma), ,$(CROSS_CORNERS)); do \
	  $(CROSS_SIM) whole --corner $$corner --out build/signoff/cross.whole.$$corner; \
	done

# -5 dBm into 47 kohm at the lower band edge, at the normal configuration's ends
cross-eff902:
	signoff sim signoff/jabrect.toml eff --corner ss_cold,ff_hot --at frf=902e6 -j 2 \
	  --out build/signoff/cross.eff.902

# -5 dBm into 47 kohm, four groupings a corner (about 15 minutes a run)
cross-eff:
	$(CROSS_SIM) cross_eff --corner ss_hot,ff_pwcs --at cix=0 --out build/signoff/cross.eff.wcs
	$(CROSS_SIM) cross_eff --corner ff_cold,ss_pbcs --at cix=2 --out build/signoff/cross.eff.bcs

# Stress runs at the normal configuration's corners with one condition moved:
# 902 MHz at the two ends, and fast and cold at both logic rails with bcs
# passives at 928 MHz, where the array is strongest and the clamp's knee highest.
cross-stress:
	signoff sim signoff/jabrect.toml stress --corner ss_cold,ff_hot --at frf=902e6 -j 2 \
	  --out build/signoff/cross.stress.902
	signoff sim signoff/jabrect.toml stress --corner ff_hot --at temp=0 --at vdd=1.32,1.08 -j 2 \
	  --out build/signoff/cross.stress.ffcold

# -15 dBm in 4x2 with a 12 us cap, each corner from a start near its own level:
# the level that the first runs projected, or settled at (doc/crossings.rst)
SENS15_STARTS := ss_hot:0.46 ff_cold:0.50 ss_pbcs:0.08 ff_pwcs:0.81

cross-sens15:
	for start in $(SENS15_STARTS); do \
	  IFS=: read corner vinit <<< "$$start"; \
	  signoff sim $(CROSS_CFG) cross_sens15 --corner $$corner --at vinit=$$vinit -j 1 \
	    --out build/signoff/cross.sens15.$$corner; \
	done

# 0 dBm in 8x1, each corner held at its own settled level until 0.8 us. From a
# normal corner's level the clamp, whose knee moves with temperature, pulled
# Vout far below it. The levels are the clamp's knee at 1 uA (doc/clamp.rst)
# plus the margin that the normal corners settle above it, with vboost 0.40 to
# 0.47 V higher, as at the normal corners. At ff_cold none of seven starts from
# 1.95 to 2.50 V gave Vout a level that it held through the static window
# (doc/crossings.rst, section 3.2), so that corner prints no figure; it runs last.
OVERHEAD_STARTS := ss_hot:2.10:2.55 ff_pwcs:1.75:2.15 ss_pbcs:2.455:2.92 ff_cold:2.12:2.54

cross-overhead:
	for start in $(OVERHEAD_STARTS); do \
	  IFS=: read corner vout vboost <<< "$$start"; \
	  signoff sim $(CROSS_CFG) overhead --corner $$corner --at vsettled=$$vout --at vbsettled=$$vboost \
	    -j 1 --out build/signoff/cross.overhead.$$corner; \
	done
