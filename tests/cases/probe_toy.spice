* ------------------------------------------------------------------------------
* probe_toy.spice  known errors for the probe measurement
* ------------------------------------------------------------------------------
* Vout is flat at 1.5 V. The hold opens at 1.0, 8.0 and 14.0 us and closes at
* 6.0 and 13.5 us, and the strobe rises at 0.4 + k 0.8 us. With one strobe
* skipped after the first opening, two after later ones and a window of three,
* the decision edges are 2.0, 2.8, 3.6 us and 10.0, 10.8, 11.6 us; the third
* probe has none before the run ends at 14.5 us. Each pwl ends on a flat point far
* out, because a B source's pwl carries its last slope on. t20 is off its share by e1 in
* the first window, e2 in the second and by 10% everywhere else, so a skipped
* edge would show. The held tap is off t22 by h1, h2 and h3 after each opening.

.subckt toy_sense vout
Bt22   t22   0  V = '0.22 * v(vout)'
Bt20   t20   0  V = '0.20 * v(vout) * (1 + pwl(time, 0, 0.1, 1.9u, 0.1, 1.901u, e1, 3.9u, e1, 3.901u, 0.1,
+                  9.9u, 0.1, 9.901u, e2, 11.9u, e2, 11.901u, 0.1, 1, 0.1))'
Bh22   h22   0  V = 'v(t22) * (1 + pwl(time, 0, 0, 1.01u, 0, 1.02u, h1, 7.9u, h1, 8.01u, h1, 8.02u, h2,
+                  13.9u, h2, 14.01u, h2, 14.02u, h3, 1, h3))'
.ends toy_sense

Vvout  vout   0  1.5
Vhold  hold   0  pwl(0 0 0.999u 0 1.001u 1.2 5.999u 1.2 6.001u 0 7.999u 0 8.001u 1.2
+                    13.499u 1.2 13.501u 0 13.999u 0 14.001u 1.2)
Vstr   strobe 0  pulse(0 1.2 0.3995u 1n 1n 399n 800n)
Xdut   vout   toy_top

.subckt toy_top vout
Xsense vout toy_sense
.ends toy_top
