* model_check.sp  Gain, noise, two tones and wake-up of the fitted model
*===============================================================================
* model_check.sp  Fitted behavioural model in the amplifier's fixture
*===============================================================================

* model_card.spice is written by the model bench next to this deck. It holds
* the fitted .model card (bigbandlna_fit) and the boost interval t_boost.
.include model_card.spice

*---- bench parameters -----------------------------------------------------------
.param vddl  = 1.2
.param flow  = 17.75G
.param fhigh = 18.25G
.param pin   = -35                                ; dBm available per tone
.param vemf  = {sqrt(8*50*1e-3*10**(pin/10))}     ; source EMF per tone, peak
.param ten   = 5.2n

*---- settled amplifier: ac, noise and two tones -----------------------------------
Vsrc    rf_src    rf_low    dc 0 ac 1
Vlow    rf_low    rf_mid    sin(0 {vemf} {flow})
Vhigh   rf_mid    0         sin(0 {vemf} {fhigh})
Rsrc    rf_src    rfin      50        noisy=0
Rload   rfout     0         50        noisy=0
Cload   rfout     0         50f
Ven     en        0         {vddl}
Vbst    boost     0         0
Nlna    rfin      rfout     en        boost     0         bigbandlna_fit

*---- wake-up ----------------------------------------------------------------------
* A second instance, with no tone, is enabled at ten and boosted for the
* timer's interval measured on the transistors.
Rsrc2   rfin2     0         50        noisy=0
Rload2  rfout2    0         50        noisy=0
Ven2    en2       0         pwl(0 0 {ten} 0 {ten+100p} {vddl})
Vbst2   boost2    0         pwl(0 0 {ten} 0 {ten+100p} {vddl} {ten+t_boost} {vddl} {ten+t_boost+100p} 0)
Nwake   rfin2     rfout2    en2       boost2    0         bigbandlna_fit

.csparam ten={ten}

.control
pre_osdi model.osdi

* small-signal gain, S21 = 2 v(rfout) for a 1 V source
op
ac lin 1 18e9 18e9
let model_s21_db = db(2*v(rfout))
print model_s21_db

* noise figure of a 50 ohm source at 290 K
noise v(rfout) Vsrc lin 1 18e9 18e9
setplot noise1
let model_nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print model_nf_db

* two tones, repeating every 4 ns
option interp
set wr_singlescale
set wr_vecnames
tran 1.25p 5n 0 1.25p
wrdata model_two_tone.txt v(rfout) v(rf_src)

* wake-up to within 1 dB of the settled gain, with the tones off because
* they would hold the step near 1 ps
alterparam vemf = 0
reset
tran 0.1n 300n 0 0.1n
let settled = v(nwake#wake)
meas tran t_wake when settled=0.8912509 cross=last
let model_wake_ns = (t_wake - ten)*1e9
print model_wake_ns
.endc
.end
