# ------------------------------------------------------------------------------
# support.mk  design benches of the dc-side support blocks
# ------------------------------------------------------------------------------
# Two ngspice processes at most, one thread each.
SUPPORT_SIM := signoff sim benches/design/support.toml -j 2
SUPPORT_ALL := tt,ss_cold,ff_hot

.PHONY: support support-clamp support-comp support-lshift support-coldramp support-fieldloss support-trip support-track

support: support-clamp support-comp support-lshift support-coldramp support-track

# clamp current from 1.0 to 3.0 V
support-clamp:
	$(SUPPORT_SIM) support_clamp --corner $(SUPPORT_ALL)

# comparator offset and kickback, nominal at each corner, then mismatch at tt
support-comp:
	$(SUPPORT_SIM) support_comp --corner $(SUPPORT_ALL) --samples 0
	$(SUPPORT_SIM) support_comp --corner tt --samples 30 --out build/signoff/support.sim.support_comp_mm

# shifter power-up, toggle charge and static current at 3.2 V, and the lowest supply that holds
support-lshift:
	$(SUPPORT_SIM) support_lshift_pu lshift --corner $(SUPPORT_ALL)

# power-up default with no logic rail, 100 ms and 100 s ramps, mismatch
support-coldramp:
	$(SUPPORT_SIM) support_coldramp --corner ff_hot --samples 10
	$(SUPPORT_SIM) support_coldramp support_coldramp_slow --corner tt,ss_cold,ff_hot --samples 30

# field loss from 1x8, logic rail gone, supply sagging to 0.2 V and to 1.0 V
support-fieldloss:
	$(SUPPORT_SIM) support_fieldloss support_fieldloss_shallow --corner tt
	$(SUPPORT_SIM) support_fieldloss support_fieldloss_shallow --corner $(SUPPORT_ALL) --samples 5

# both trip rows, 30 samples at every corner (about 13 CPU-minutes)
support-trip:
	$(SUPPORT_SIM) trip_pg trip_up --corner $(SUPPORT_ALL) --samples 30

# taps after reset, after a probe and on a ramp, with power good's edge (DR-18)
support-track:
	$(SUPPORT_SIM) sense_track --corner $(SUPPORT_ALL)
