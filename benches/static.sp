*===============================================================================
* static.sp  Enable held high, boost held low
*===============================================================================

.include fixture.sp

Ven     en_src    0         {vddl}
Ren     en_src    en        50
Vref    ref_on    0         1
Vbst    boost_src 0         0
Rbst    boost_src boost     50
