* ------------------------------------------------------------------------------
* jab_sense.spice  divider, hold and both comparators
* ------------------------------------------------------------------------------

.subckt jab_sense vout vss vdd vref strobe hold pg_raw up_raw

Xdiv     vout  vss   t40   t22   t20        jab_divider
Xhold    t22   h22   hold  vdd   vss        jab_hold
Xcpg     t40   vref  strobe pg_raw vdd vss  jab_comp
Xcup     t20   h22   strobe up_raw vdd vss  jab_comp

* wire loads, estimated
Xw_t40   t40   vss   cparasitic c=4f
Xw_t22   t22   vss   cparasitic c=4f
Xw_t20   t20   vss   cparasitic c=4f
Xw_h22   h22   vss   cparasitic c=3f
Xw_str   strobe vss  cparasitic c=8f        $ strobe to both comparators

.ends jab_sense
