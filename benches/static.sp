*===============================================================================
* static.sp  Enable held high, boost held low
*===============================================================================

.include fixture.sp

.param boost_level = 0
.param ref_ac      = 0

Ven     en_src    0         {vddl}
Ren     en_src    en        50
Vref    ref_on    0         dc 1 ac {ref_ac}
Vbst    boost_src 0         {boost_level}
Rbst    boost_src boost     50
