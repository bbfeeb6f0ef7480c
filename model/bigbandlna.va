// =============================================================================
// bigbandlna.va  Behavioural model of the amplifier
// =============================================================================

`include "disciplines.vams"
`include "constants.vams"

module bigbandlna_model(rfin, rfout, en, boost, vss);
    inout rfin, rfout, en, boost, vss;
    electrical rfin, rfout, en, boost, vss;
    electrical noisy, wake, envelope, drift;

    // ---- parameters -----------------------------------------------------------
    // a1, a3 and a3_quadrature are the Thevenin polynomial behind r_out:
    // into a matched load the fundamental gain is a1 / 2. The envelope
    // terms scale power * vin (a_envelope, fast) and drift * vin (a_drift,
    // slow), each with a quadrature part. The defaults are the typical
    // corner's fit on the extracted core; the model bench sets every
    // corner's own.
    parameter real a1                    = 12.76     from (0:inf);
    parameter real a3                    = -1081.0;
    parameter real a3_quadrature         = -421.7;
    parameter real a_envelope            = -509.4;
    parameter real a_envelope_quadrature = -472.4;
    parameter real tau_envelope          = 0.263e-9  from (0:inf);
    parameter real a_drift               = 479.3;
    parameter real a_drift_quadrature    = 146.9;
    parameter real tau_drift             = 3.99e-9   from (0:inf);
    parameter real f_carrier             = 18e9      from (0:inf);
    parameter real nf_db                 = 2.47      from [0:inf);
    parameter real r_in                  = 50.0      from (0:inf);
    parameter real r_out                 = 50.0      from (0:inf);
    parameter real tau_boost             = 14.6e-9   from (0:inf);
    parameter real tau_settle            = 4.49e-9   from (0:inf);
    parameter real v_threshold           = 0.6;
    parameter real v_width               = 0.03      from (0:inf);

    real vin, state, on, boosted, tau, power, slow_power, rotated, quadrature, emf, noise_psd;

    analog begin
        // ---- input port and its noise -------------------------------------
        // The input resistor is noiseless. The amplifier's own noise is a
        // voltage in series with the port voltage, sized so that a 50 ohm
        // source at 290 K sees the noise figure nf_db.
        noise_psd = (pow(10, nf_db / 10) - 1) * `P_K * 290.0 * r_in;
        I(rfin, vss) <+ V(rfin, vss) / r_in;
        I(noisy, vss) <+ V(noisy, vss) - V(rfin, vss);
        I(noisy, vss) <+ white_noise(noise_psd, "input");

        // ---- wake-up state ------------------------------------------------
        // A first-order state runs from 0 in power-down to 1 when settled.
        // Its time constant is tau_boost while boost is high and tau_settle
        // after, so no event is needed.
        on      = 0.5 * (1 + tanh((V(en, vss) - v_threshold) / v_width));
        boosted = 0.5 * (1 + tanh((V(boost, vss) - v_threshold) / v_width));
        tau     = tau_settle + (tau_boost - tau_settle) * boosted;
        I(wake, vss) <+ tau * ddt(V(wake, vss)) + V(wake, vss) - on;
        state = V(wake, vss);

        // ---- envelope ------------------------------------------------------
        // power and slow_power follow vin^2 through first-order low-passes,
        // so they hold the tone's mean square and a two-tone beat, not the
        // carrier's second harmonic. The fast one stands for the stage
        // supplies' droop, the slow one for the bias drift.
        vin = V(noisy, vss);
        I(envelope, vss) <+ tau_envelope * ddt(V(envelope, vss)) + V(envelope, vss) - vin * vin;
        I(drift, vss) <+ tau_drift * ddt(V(drift, vss)) + V(drift, vss) - vin * vin;
        power      = V(envelope, vss);
        slow_power = V(drift, vss);

        // ---- output stage -------------------------------------------------
        // The quadrature cubic is d(vin^3)/dt over the carrier's angular
        // frequency, which turns the third-order product by 90 degrees near
        // f_carrier (AM-PM). It is written as 3 vin^2 ddt(vin), because
        // ddt(vin^3) cut the transient's steps and ran the two-tone check
        // for 90 s instead of a tenth of a second.
        // rotated is vin turned by 90 degrees at f_carrier, so the envelope
        // terms move the gain's phase as well as its magnitude.
        rotated    = ddt(vin) / (`M_TWO_PI * f_carrier);
        quadrature = 3 * vin * vin * rotated;
        emf = state * (a1 * vin + a3 * vin * vin * vin + a3_quadrature * quadrature
                       + (a_envelope * vin + a_envelope_quadrature * rotated) * power
                       + (a_drift * vin + a_drift_quadrature * rotated) * slow_power);
        I(rfout, vss) <+ (V(rfout, vss) - emf) / r_out;
    end
endmodule
