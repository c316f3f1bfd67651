* Jabrect cold-start lines: 0 dBm, logic rail at 0 V, lines checked at three Vout
* ------------------------------------------------------------------------------
* top_coldlines.sp  switch lines during a cold start
* ------------------------------------------------------------------------------
* A line is wrong when a series line sits above 30% of its rail, or its
* inverse below 70%, or likewise for a parallel line against Vout. The source
* is at 0 dBm so that Vout passes 1.5 V within the run; a level that is never
* reached counts as ten wrong lines.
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
save v(vout) v(xdut.vboost) v(xdut.s4) v(xdut.sb4) v(xdut.s26) v(xdut.sb26)
+    v(xdut.s1357) v(xdut.sb1357) v(xdut.p4) v(xdut.pb4) v(xdut.p26) v(xdut.pb26)
+    v(xdut.p1357) v(xdut.pb1357)
stop when v(vout) > 1.55
tran 70p 12u 0 70p
let vb = v(xdut.vboost)
let vo = v(vout)
let bad = (v(xdut.s4) gt 0.3*vb) + (v(xdut.sb4) lt 0.7*vb)
let bad = bad + (v(xdut.s26) gt 0.3*vb) + (v(xdut.sb26) lt 0.7*vb)
let bad = bad + (v(xdut.s1357) gt 0.3*vb) + (v(xdut.sb1357) lt 0.7*vb)
let bad = bad + (v(xdut.p4) gt 0.3*vo) + (v(xdut.pb4) lt 0.7*vo)
let bad = bad + (v(xdut.p26) gt 0.3*vo) + (v(xdut.pb26) lt 0.7*vo)
let bad = bad + (v(xdut.p1357) gt 0.3*vo) + (v(xdut.pb1357) lt 0.7*vo)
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
    let bad_lines = bad_lines + 10
  end
end
print bad_lines
.endc
.end
