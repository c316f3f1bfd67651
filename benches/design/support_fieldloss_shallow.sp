* Jabrect support_fieldloss_shallow: 1x8, field lost, Vout sags to 1.0 V only
* ------------------------------------------------------------------------------
* support_fieldloss_shallow.sp  brief field loss from 1x8
* ------------------------------------------------------------------------------
.param vlow = 1.0
.include benches/common/fieldloss.spice
.end
