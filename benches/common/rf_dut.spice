* ------------------------------------------------------------------------------
* rf_dut.spice  Jabrect top with rf source and rails
* ------------------------------------------------------------------------------
* The deck sets pdbm (available power), trf (rf start), rail (1 with the logic
* rail up, 0 with it held at 0 V) and drives ser0..parl2, strobe and hold.
* The source emf is sqrt(8 Rs P) peak for an available power P.

.include circuits/jabrect.spice

.param vemf = 'sqrt(8*50*1e-3*pow(10, pdbm/10))'

* rails
Vdd    vdd    0      {rail*vdd}
Vrefs  vrefs  0      {vref}
Rref   vrefs  vref   20k                     $ bandgap output resistance

* rf source, 50 ohm
Vrf    src    0      sin(0 {vemf} {frf} {trf})
Rsrc   src    rfin   50

Xdut   rfin vout 0 vdd vref strobe hold ser0 ser1 ser2 parh0 parh1 parh2 parl0 parl1 parl2
+      pg_raw up_raw  jabrect

* comparator outputs drive kit buffers
Xbpg   pg_buf  pg_raw  vdd  0  sg13g2_buf_1
Xbup   up_buf  up_raw  vdd  0  sg13g2_buf_1
