* Jabrect start-up trace: -5 dBm, 8x1 commanded, 20 pF with 100 kohm
* ------------------------------------------------------------------------------
* top_startdiag.sp  node voltages over the first 3 us
* ------------------------------------------------------------------------------
.param rail = 1
.param pdbm = -5
.param grp  = 0
.param trf  = 0

.include benches/common/rf_dut.spice
.include benches/common/forced.spice

Cload  vout  0  20p
Rload  vout  0  100k

.option method=trap

.control
save v(vout) v(xdut.vboost) v(xdut.xharv.rf) v(xdut.xharv.xarray.hi1) v(xdut.xharv.xarray.lo2)
+    v(xdut.xharv.xarray.hi7) v(xdut.xharv.xarray.lo8) v(xdut.serb1357) v(xdut.ser1357)
tran 70p 3u 0 70p
foreach tpoint 0.5u 1u 1.5u 2u 2.5u 2.99u
  meas tran vo find v(vout) at=$tpoint
  meas tran vb find v(xdut.vboost) at=$tpoint
  meas tran h1 find v(xdut.xharv.xarray.hi1) at=$tpoint
  meas tran l2 find v(xdut.xharv.xarray.lo2) at=$tpoint
  meas tran h7 find v(xdut.xharv.xarray.hi7) at=$tpoint
  meas tran l8 find v(xdut.xharv.xarray.lo8) at=$tpoint
  meas tran sb find v(xdut.serb1357) at=$tpoint
  echo "at $tpoint Vout $&vo, vboost $&vb, hi1 $&h1, lo2 $&l2, hi7 $&h7, lo8 $&l8, serb1357 $&sb"
end
meas tran rfmax max v(xdut.xharv.rf) from=2.5u to=3u
meas tran rfmin min v(xdut.xharv.rf) from=2.5u to=3u
echo "rf from $&rfmin to $&rfmax V"
.endc
.end
