* Jabrect cold-start lines: 0 dBm, logic rail at 0 V, lines checked at three Vout
* ------------------------------------------------------------------------------
* top_coldlines.sp  switch lines during a cold start
* ------------------------------------------------------------------------------
* A line is wrong when a series or parh line sits above 30% of vboost, or its
* inverse below 70%, or a parl line above 30% of Vout. The source
* is at 0 dBm so that Vout passes 1.5 V within the run; a level that is never
* reached counts as fifteen wrong lines.
.param pdbm = 0
.param grp  = 0
.param rail = 0
.param trf  = 0

.include benches/common/rf_dut.spice
.include benches/common/forced.spice

Cload  vout  0  20p
Rload  vout  0  100k

.option method=trap

.control
save v(vout) v(xdut.vboost) v(xdut.ser4) v(xdut.serb4) v(xdut.ser26) v(xdut.serb26)
+    v(xdut.ser1357) v(xdut.serb1357) v(xdut.xshift.parh4) v(xdut.parhb4) v(xdut.xshift.parh26)
+    v(xdut.parhb26) v(xdut.xshift.parh1357) v(xdut.parhb1357) v(xdut.parl4) v(xdut.parl26)
+    v(xdut.parl1357)
stop when v(vout) > 1.55
tran 70p 12u 0 70p
let vb = v(xdut.vboost)
let vo = v(vout)
let bad = (v(xdut.ser4) gt 0.3*vb) + (v(xdut.serb4) lt 0.7*vb)
let bad = bad + (v(xdut.ser26) gt 0.3*vb) + (v(xdut.serb26) lt 0.7*vb)
let bad = bad + (v(xdut.ser1357) gt 0.3*vb) + (v(xdut.serb1357) lt 0.7*vb)
let bad = bad + (v(xdut.xshift.parh4) gt 0.3*vb) + (v(xdut.parhb4) lt 0.7*vb)
let bad = bad + (v(xdut.xshift.parh26) gt 0.3*vb) + (v(xdut.parhb26) lt 0.7*vb)
let bad = bad + (v(xdut.xshift.parh1357) gt 0.3*vb) + (v(xdut.parhb1357) lt 0.7*vb)
let bad = bad + (v(xdut.parl4) gt 0.3*vo) + (v(xdut.parl26) gt 0.3*vo) + (v(xdut.parl1357) gt 0.3*vo)
let bad_lines = 0
foreach level 0.7 1.0 1.5
  let tlevel = -1
  meas tran tlevel when v(vout)=$level rise=1
  if tlevel > 0
    meas tran nbad find bad at=$&tlevel
    echo "wrong lines at Vout $level V: $&nbad"
    let bad_lines = bad_lines + nbad
  else
    echo "Vout never reached $level V"
    let bad_lines = bad_lines + 15
  end
end
print bad_lines
.endc
.end
