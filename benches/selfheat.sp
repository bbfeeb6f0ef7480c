* selfheat.sp  Operating point of the whole circuit for the helper's self-heating
*===============================================================================
* selfheat.sp  Stage currents, bias line and helper collector at the
* operating point, en high and boost low. `make selfheat` runs it on the
* circuit as drawn and on a copy with self-heating on in the helper XQh.
*===============================================================================

.include ../circuit/bigbandlna.sp
.include static.sp

Xdut    rfin  rfout  vdd  vddl  0  iref  en  boost  gain_lo  bigbandlna

*---- ports --------------------------------------------------------------------
Rsrc    rfin      0         50
Cload   rfout     0         50f
Rload   rfout     0         50

*---- operating point ------------------------------------------------------------
* Each stage current is the current in its emitter coil.
.control
op
let istage1_ma = i(l.xdut.xle1.l1)*1e3
let istage2_ma = i(l.xdut.xle2.l1)*1e3
let bline_v    = v(xdut.bline)
let hcol_v     = v(xdut.xbias.hcol)
echo "istage1_ma = $&istage1_ma"
echo "istage2_ma = $&istage2_ma"
echo "bline_v = $&bline_v"
echo "hcol_v = $&hcol_v"
.endc
.end
