* model_wake.sp  Wake-up of the fitted model with the timer's boost interval
*===============================================================================
* model_wake.sp  Wake-up of the fitted behavioural model
*===============================================================================

.include model_card.spice

*---- bench parameters -----------------------------------------------------------
.param vddl  = 1.2
.param ten   = 5.2n

*---- wake-up ----------------------------------------------------------------------
* The model is enabled at ten and boosted for the timer's interval measured
* on the transistors. With no tone, the gain follows the state exactly.
Rsrc    rfin      0         50        noisy=0
Rload   rfout     0         50        noisy=0
Ven     en        0         pwl(0 0 {ten} 0 {ten+100p} {vddl})
Vbst    boost     0         pwl(0 0 {ten} 0 {ten+100p} {vddl} {ten+t_boost} {vddl} {ten+t_boost+100p} 0)
Nwake   rfin      rfout     en        boost     0         bigbandlna_fit

.csparam ten={ten}

*---- gain within 1 dB of the settled gain -----------------------------------------
.control
pre_osdi model.osdi
tran 0.1n 300n 0 0.1n
let settled = v(nwake#wake)
meas tran t_wake when settled=0.8912509 cross=last
let model_wake_ns = (t_wake - ten)*1e9
print model_wake_ns
.endc
.end
