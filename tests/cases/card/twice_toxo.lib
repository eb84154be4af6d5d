* small.lib that sets toxo twice
.model nokit_nmos_psp psp103va type = +1
+ toxo = 9e-09 epsroxo = 1.0 toxovo = 9e-09 lov = 1e-08

.model sg13g2_lv_nmos_psp_rf pspnqs103va type = +1
+ level = 103.60   toxo = 2e-09  lap = 1e-08   wot = -1e-08
* a comment line inside the card
+ dlq = '-1e-08 -((1-pre_layout)*2e-08 )+rfmode*(-1e-08 +(ng<3 ? 4e-08 : 0) )'   dwq = '-2e-08 +rfmode*(5e-07 )'
+ toxo = '2e-09*sg13g2_lv_nmos_toxo'   epsroxo = 4.0   toxovo = '2e-09*sg13g2_lv_nmos_toxovo'
+ lov = '3e-08 -((1-pre_layout)*1e-08 )'   SWSOA = 'SWSOA'

.model sg13g2_lv_pmos_psp_rf pspnqs103va type = -1
+ toxo = 1e-09
