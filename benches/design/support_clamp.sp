* Jabrect support_clamp: clamp current against Vout, 1.0 to 3.2 V
* ------------------------------------------------------------------------------
* support_clamp.sp  shunt clamp dc current sweep
* ------------------------------------------------------------------------------

* Vout swept through 10 ohm
Vsrc    src    0      dc 0
Rsrc    src    vout   10
Xclamp  vout   0      jab_clamp

* The clamp has no logic rail. This source only gives the deck the {vdd} that signoff asks for.
Vlogic  lrail  0      dc {vdd}
Rlogic  lrail  0      1meg

.option method=gear reltol=1e-4
.control
dc Vsrc 1.0 3.2 0.01
let iclamp = -i(Vsrc)

* leakage below the knee
meas dc i12 find iclamp when v(vout)=1.2
meas dc i16 find iclamp when v(vout)=1.6
meas dc i18 find iclamp when v(vout)=1.8
let i_1v2_na = i12*1e9
let i_1v6_na = i16*1e9
let i_1v8_na = i18*1e9
echo "i_1v2_na = $&i_1v2_na"
echo "i_1v6_na = $&i_1v6_na"
echo "i_1v8_na = $&i_1v8_na"

* Vout at the knee and at the 0 dBm currents
meas dc v1u   find v(vout) when iclamp=1e-6
meas dc v300u find v(vout) when iclamp=300e-6
meas dc v500u find v(vout) when iclamp=500e-6
echo "v_1ua_v = $&v1u"
echo "v_300ua_v = $&v300u"
echo "v_500ua_v = $&v500u"
.endc
.end
