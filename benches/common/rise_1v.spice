* ------------------------------------------------------------------------------
* rise_1v.spice  time from rf on to Vout at 1.0 V
* ------------------------------------------------------------------------------
* For startup and coldstart: -5 dBm, 8x1, 20 pF with 100 kohm. The operating
* point has the source at zero, so Vout and the array start at 0 V.
* The run ends at the crossing or at 6 us. The limit is 5 us, so a later rise
* would be a miss as well; the last Vout is printed either way.

.param pdbm = -5
.param grp  = 0
.param trf  = 0

.include benches/common/rf_forced.spice

Cload  vout  0  20p
Rload  vout  0  100k

.option method=trap

.control
save v(vout) v(xdut.vboost) v(xdut.xharv.rf) v(xdut.s1357) v(xdut.sb1357)
+    v(xdut.ser4) v(xdut.ser26) v(xdut.xshift.parh4) v(xdut.xshift.parh26) v(xdut.xshift.parh1357)
stop when v(vout) > 1.05
tran 70p 6u 0 70p
let vtrace = v(vout)
let tlast = time[length(time) - 1]
let vlast = vtrace[length(vtrace) - 1]
echo "ran to $&tlast s, Vout $&vlast V"
let t_1v = -1
meas tran t_1v when v(vout)=1.0 rise=1
if t_1v > 0
  let t_1v_us = t_1v * 1e6
  print t_1v_us
else
  echo "Vout did not reach 1.0 V within the run"
end
.endc
