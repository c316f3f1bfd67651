* ------------------------------------------------------------------------------
* stress_meas_toy.spice  known-answer waveforms for the stress measurement
* ------------------------------------------------------------------------------
* PWL sources on every node that stress_meas.spice reads, under the same
* instance names as the bench. The test sets the step times (t1..t6, tend,
* dead) and the features below.
*
*   s4      lo5 falls by s4 for 50 ns in step 1's parh window (junction 4)
*   s2      hi2 falls by s2 for 50 ns in step 4's parl window (junction 2)
*   dipa    Vout dip after step 2
*   dipb    Vout dip after step 4
*   dipc    Vout dip after step 5, from 2.1 V
*   rise    Vout rise after step 3, the peak of the run
*
* Stage k's hi sits at 0.25k + 0.02 V and lo at 0.25(k - 1) V. Each class's ser
* line goes to vboost (3 V) 10 ns after its split's ser edge and back 10 ns
* after its join's ser edge, with serb its complement. ser4 also pulses to
* 0.4 vboost in step 1's parl window, which must not count as open.

.param vb = 3.0
.param lag = 10n

.subckt toy_array
Vhi1  hi1  0  0.27
Vhi2  hi2  0  pwl(0 0.52 't4+75n' 0.52 't4+100n' '0.52-s2' 't4+125n' 0.52)
Vhi3  hi3  0  0.77
Vhi4  hi4  0  1.02
Vhi5  hi5  0  1.27
Vhi6  hi6  0  1.52
Vhi7  hi7  0  1.77
Vlo2  lo2  0  0.25
Vlo3  lo3  0  0.5
Vlo4  lo4  0  0.75
Vlo5  lo5  0  pwl(0 1.0 't1+2*dead+275n' 1.0 't1+2*dead+300n' '1.0-s4' 't1+2*dead+325n' 1.0)
Vlo6  lo6  0  1.25
Vlo7  lo7  0  1.5
Vlo8  lo8  0  1.75
.ends toy_array

.subckt toy_harv
Xarray  toy_array
.ends toy_harv

.subckt toy_top
Xharv     toy_harv
Vboost    vboost    0  {vb}
Vser4     ser4      0  pwl(0 0 't1+50n' 0 't1+60n' '0.4*vb' 't1+70n' 0 't1+dead+lag' 0 't1+dead+lag+1n' {vb} 't6+dead+lag' {vb} 't6+dead+lag+1n' 0)
Vser26    ser26     0  pwl(0 0 't2+dead+lag' 0 't2+dead+lag+1n' {vb} 't5+dead+lag' {vb} 't5+dead+lag+1n' 0)
Vser1357  ser1357   0  pwl(0 0 't3+dead+lag' 0 't3+dead+lag+1n' {vb} 't4+dead+lag' {vb} 't4+dead+lag+1n' 0)
Eserb4    serb4     0  vol='vb - v(ser4)'
Eserb26   serb26    0  vol='vb - v(ser26)'
Eserb1357 serb1357  0  vol='vb - v(ser1357)'
.ends toy_top

Xdut  toy_top

Vvout vout 0 pwl(0 2.0
+ 't2' 2.0 't2+100n' '2.0-dipa' 't2+400n' 2.0
+ 't3' 2.0 't3+100n' '2.0+rise' 't3+400n' 2.0
+ 't4' 2.0 't4+100n' '2.0-dipb' 't4+400n' 2.0
+ 't5-500n' 2.0 't5' 2.1 't5+100n' '2.1-dipc' 't5+400n' 2.1)
