* shift_toy.spice  six PWL lines under the names that shift_low.spice reads
* The deck sets each line's level at the run's end (p1 to p6) and a peak of
* 2 V at tp on the first line, which the figure must not take.
.subckt toyshift ref
Vp4    parh4    ref  pwl(0 0 1u {p4} 2u {p4})
Vp26   parh26   ref  pwl(0 0 1u {p5} 2u {p5})
Vp1357 parh1357 ref  pwl(0 0 1u {p6} 2u {p6})
.ends
.subckt toyforced ref
Vs4    ser4     ref  pwl(0 0 {tp} 2.0 1.5u {p1} 2u {p1})
Vs26   ser26    ref  pwl(0 0 1u {p2} 2u {p2})
Vs1357 s1357    ref  pwl(0 0 1u {p3} 2u {p3})
Xshift ref toyshift
.ends
Xdut 0 toyforced
