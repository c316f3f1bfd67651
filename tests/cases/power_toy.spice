* ------------------------------------------------------------------------------
* power_toy.spice  known-answer network for the power-flow measurement
* ------------------------------------------------------------------------------
* Resistors in place of every block, with the probes of rect_power.spice. The
* test sets pdbm, rload, tstop, tw0 and nsw, and can drop the limiter probe.

.param frf   = 915e6
.param vemf  = 'sqrt(8*50*1e-3*pow(10, pdbm/10))'
.csparam frf    = {frf}
.csparam pavail = {1e-3*pow(10, pdbm/10)}
.csparam tstop  = {tstop}
.csparam tw0    = {tw0}
.csparam rl     = {rload}

Vsrc   src    0      sin(0 {vemf} {frf})
Rsrc   src    rfin   50
Rm     rfin   mo     10
Vmo    mo     rf     0
Vlim   rf     rl     0
Rlim   rl     0      1k
Vbrf   rf     vboost 0
Rb     vboost 0      2k
Vbo    vout   bo     0
Rbo    bo     0      5k
Vcrf   rf     rc     0
Rcore  rc     vc     500
Vco    vc     vout   0
Vclp   vout   cl     0
Rclp   cl     0      4k
Vdv    vout   dv     0
Rdv    dv     0      4k
Rload  vout   0      {rload}

Xq1    rc  rc  rc  0  subp
Xq2    rc  rc  rc  0  subp
Xq3    rc  rc  rc  0  subp
Xq4    rc  rc  rc  0  subp
Xq5    rc  rc  rc  0  subp
Xq6    rc  rc  rc  0  subp
Xq7    rc  rc  rc  0  subp
Xq8    rc  rc  rc  0  subp
Xj1    rc  rc  rc  0  swp
Xj2    rc  rc  rc  0  swp
Xj3    rc  rc  rc  0  swp
Xj4    rc  rc  rc  0  swp
Xj5    rc  rc  rc  0  swp
Xj6    rc  rc  rc  0  swp
Xj7    rc  rc  rc  0  swp

.subckt subp lo mid hi vss
Vl     lo    l      0
Vm     mid   m      0
Vh     hi    h      0
Rl     l     vss    24k
Rm     m     vss    48k
Rh     h     vss    48k
.ends subp

.subckt swp hi lo vout vss
Vh     hi    h      0
Vl     lo    l      0
Vo     vout  o      0
Rh     h     vss    14k
Rl     l     vss    14k
Ro     o     vss    14k
.ends swp
