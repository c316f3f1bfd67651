* Jabrect support_fieldloss: 1x8, field lost, Vout sags to 0.2 V and returns
* ------------------------------------------------------------------------------
* support_fieldloss.sp  deep field loss from 1x8
* ------------------------------------------------------------------------------
.param vlow = 0.2
.include benches/common/fieldloss.spice
.end
