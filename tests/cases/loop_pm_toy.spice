* ------------------------------------------------------------------------------
* loop_pm_toy.spice  known two-pole loop for the phase-margin measurement
* ------------------------------------------------------------------------------
* The loop gain -v(lp_s)/v(lp_g) is fbsign x a0 / ((1 + s/w1)(1 + s/w2)), with
* a0 = gm1 x r1 x gm2 x r2 and the poles set by c1 and c2. The deck sets a0,
* f1, f2 and fbsign.

.param r1 = 1Meg
.param r2 = 1Meg
.param gm2 = 1u
.param gm1 = 'a0 / (r1 * gm2 * r2)'
.param c1 = '1 / (2 * 3.14159265358979 * f1 * r1)'
.param c2 = '1 / (2 * 3.14159265358979 * f2 * r2)'

Vinj  lp_g  0    dc 0 ac 1
G1    0     n1   lp_g  0  {gm1}
R1    n1    0    {r1}
C1    n1    0    {c1}
G2    lp_s  0    n1    0  {fbsign * gm2}
R2    lp_s  0    {r2}
C2    lp_s  0    {c2}
