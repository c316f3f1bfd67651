* ------------------------------------------------------------------------------
* rf_forced.spice  harvest path, shifters and divider, forced grouping
* ------------------------------------------------------------------------------
* For the forced-grouping rows (sens, sens15, eff, startup, coldstart). The deck
* sets pdbm (available power), trf (rf start), grp (0 8x1, 1 4x2, 2 2x4, 3 1x8)
* and rail (1 with the logic rail up, 0 with it held at 0 V).
*
* The DUT is the top without the sensing side: the harvest path, the switch-line
* drivers with the switch gates they drive, and the divider with its tap
* wiring, as in jabrect. Left out are the two comparators and the hold switch:
* they sit on the logic rail and touch Vout only through the gates on the
* divider taps, which take no current while the strobe and hold lines are held
* low, as they are in these rows. Leaving out their 56 MOS and the input
* buffers keeps the MOS count down. The drivers' inputs come from ideal
* sources at the logic rail's levels, as the buffers' outputs would be at dc.
* The whole top, comparators included, runs in stress, overhead and whole.
* The source emf is sqrt(8 Rs P) peak for an available power P.

.include circuits/jab_harvest.spice
.include circuits/jab_shift.spice

.param vemf = 'sqrt(8*50*1e-3*pow(10, pdbm/10))'

* A 1e14 ohm shunt from every node to ground (23 fA at 2.3 V). In sens15 at
* ss_cold the operating point of two groupings failed (gmin and source stepping
* both failed) and only ngspice's transient fallback reached one, which can
* leave the shifters' latches unsettled (tool traps, item 9). With the shunt
* every grouping converges, to the same Vout within 1 uV (plain ngspice on the
* deck that signoff wrote, 23 December 2026). The divider alone draws 40 nA
* even at 0.4 V, ten million times more than a shunt at that voltage.
.option rshunt=1e14

.subckt jab_forced rfin vout vss vdd ser0 ser1 ser2 parh0 parh1 parh2 parl0 parl1 parl2
* Class 1357's series lines keep the names s1357 and sb1357, which rise_1v saves.
Xharv   rfin vout vboost vss
+       ser4 serb4 ser26 serb26 s1357 sb1357 parhb4 parhb26 parhb1357 parl4 parl26 parl1357
+       jab_harvest
Xdiv    vout vss  t40 t22 t20                                                      jab_divider
Xw_t40  t40  vss  cparasitic c=4f            $ tap wiring as in jab_sense
Xw_t22  t22  vss  cparasitic c=4f
Xw_t20  t20  vss  cparasitic c=4f
Xshift  vdd vboost vss ser0 ser1 ser2 parh0 parh1 parh2 parl0 parl1 parl2
+       ser4 serb4 ser26 serb26 s1357 sb1357 parhb4 parhb26 parhb1357 parl4 parl26 parl1357
+       jab_shift
.ends jab_forced

* logic rail
Vdd    vdd    0      {rail*vdd}

* rf source, 50 ohm
Vrf    src    0      sin(0 {vemf} {frf} {trf})
Rsrc   src    rfin   50

* driver inputs at the logic rail's levels: ser, parh and parl of class k high for grp > k
Vgs0   in0    0      'grp >= 1 ? rail*vdd : 0'
Vgs1   in1    0      'grp >= 2 ? rail*vdd : 0'
Vgs2   in2    0      'grp >= 3 ? rail*vdd : 0'

Xdut   rfin vout 0 vdd in0 in1 in2 in0 in1 in2 in0 in1 in2  jab_forced
