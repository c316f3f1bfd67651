* ------------------------------------------------------------------------------
* forced.spice  static grouping through the shifters
* ------------------------------------------------------------------------------
* The deck sets grp: 0 is 8x1, 1 is 4x2, 2 is 2x4, 3 is 1x8. Comparators idle,
* hold switch tracking.

Vgs0   in0    0      'grp >= 1 ? vdd : 0'
Vgs1   in1    0      'grp >= 2 ? vdd : 0'
Vgs2   in2    0      'grp >= 3 ? vdd : 0'
Xbs0   ser0   in0    vdd  0  sg13g2_buf_1
Xbs1   ser1   in1    vdd  0  sg13g2_buf_1
Xbs2   ser2   in2    vdd  0  sg13g2_buf_1
Xbh0   parh0  in0    vdd  0  sg13g2_buf_1
Xbh1   parh1  in1    vdd  0  sg13g2_buf_1
Xbh2   parh2  in2    vdd  0  sg13g2_buf_1
Xbl0   parl0  in0    vdd  0  sg13g2_buf_1
Xbl1   parl1  in1    vdd  0  sg13g2_buf_1
Xbl2   parl2  in2    vdd  0  sg13g2_buf_1
Xbst   strobe 0      vdd  0  sg13g2_buf_1
Xbhd   hold   0      vdd  0  sg13g2_buf_1
