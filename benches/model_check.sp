* model_check.sp  Gain, noise and two tones of the fitted model
*===============================================================================
* model_check.sp  Fitted behavioural model in the amplifier's fixture
*===============================================================================

* model_card.spice is written by the model bench next to this deck. It holds
* the fitted .model card (bigbandlna_fit) and the boost interval t_boost.
* The wake-up run is benches/model_wake.sp, because a 300 ns transient with
* these tone sources in the circuit, even at zero amplitude, ran for minutes
* with some boost intervals (55.0 ns against 52.5 ns).
.include model_card.spice

*---- bench parameters -----------------------------------------------------------
.param vddl  = 1.2
.param flow  = 17.75G
.param fhigh = 18.25G
.param pin   = -35                                ; dBm available per tone
.param vemf  = {sqrt(8*50*1e-3*10**(pin/10))}     ; source EMF per tone, peak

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
.endc
.end
