* support_clamp  clamp current against Vout, dc sweep

Xclamp  vout  0  jab_clamp
Rsrc    src   vout  10
Vsrc    src   0     dc 0
Vlogic  lrail 0     dc {vdd}
Rlogic  lrail 0     1meg

.option method=gear reltol=1e-4
.control
dc Vsrc 1.0 3.2 0.01
let iclamp = -i(Vsrc)
meas dc i12 find iclamp when v(vout)=1.2
meas dc i16 find iclamp when v(vout)=1.6
meas dc i25 find iclamp when v(vout)=2.5
meas dc v1u find v(vout) when iclamp=1e-6
meas dc v300u find v(vout) when iclamp=300e-6
meas dc v500u find v(vout) when iclamp=500e-6
let a = i12*1e9
let b = i16*1e9
let c = i25*1e6
echo "i_1v2_na = $&a"
echo "i_1v6_na = $&b"
echo "i_2v5_ua = $&c"
echo "v_1ua_v = $&v1u"
echo "v_300ua_v = $&v300u"
echo "v_500ua_v = $&v500u"
meas dc vs12 find v(xclamp.sense) when v(vout)=1.2
meas dc vs25 find v(xclamp.sense) when v(vout)=2.5
.endc
.end
