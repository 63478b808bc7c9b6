// pistune behavioural model: the trimmed biquad as two integrators
`include "constants.vams"
`include "disciplines.vams"

module pistune_bq(vdd, vss, vref, inp, inn, voutp, voutn,
                  fcode5, fcode4, fcode3, fcode2, fcode1, fcode0,
                  qcode4, qcode3, qcode2, qcode1, qcode0);
    inout vdd, vss, vref, inp, inn, voutp, voutn;
    input fcode5, fcode4, fcode3, fcode2, fcode1, fcode0;
    input qcode4, qcode3, qcode2, qcode1, qcode0;
    electrical vdd, vss, vref, inp, inn, voutp, voutn;
    electrical fcode5, fcode4, fcode3, fcode2, fcode1, fcode0;
    electrical qcode4, qcode3, qcode2, qcode1, qcode0;
    electrical band, low;

    // ln f0 = f0_a0 + f0_a1 u + f0_a2 u^2 + f0_a3 u^3, u = (fcode - 31.5) / 31.5
    parameter real f0_a0 = 19.1138;
    parameter real f0_a1 = 0.3867;
    parameter real f0_a2 = 0.0;
    parameter real f0_a3 = 0.0;
    // + t (f0_t0 + f0_t1 u + f0_t2 u^2) + t^2 (f0_tt0 + ...) + s (f0_s0 + ...) + s^2 (f0_ss0 + ...)
    //   + t s (f0_ts0 + ...), t = (T - 27 C) / 100 C, s = (V(vdd, vss) - 1.2 V) / 0.12 V
    parameter real f0_t0 = 0.0;
    parameter real f0_t1 = 0.0;
    parameter real f0_t2 = 0.0;
    parameter real f0_tt0 = 0.0;
    parameter real f0_tt1 = 0.0;
    parameter real f0_tt2 = 0.0;
    parameter real f0_s0 = 0.0;
    parameter real f0_s1 = 0.0;
    parameter real f0_s2 = 0.0;
    parameter real f0_ss0 = 0.0;
    parameter real f0_ss1 = 0.0;
    parameter real f0_ss2 = 0.0;
    parameter real f0_ts0 = 0.0;
    parameter real f0_ts1 = 0.0;
    parameter real f0_ts2 = 0.0;
    // 1/Q = q_b0 + q_b1 v + q_b2 v^2 + q_d1 u + q_d2 u^2, v = (qcode - 15.5) / 15.5
    parameter real q_b0 = 0.1;
    parameter real q_b1 = -0.05;
    parameter real q_b2 = 0.0;
    parameter real q_d1 = 0.0;
    parameter real q_d2 = 0.0;
    // peak gain at f0, and the output's common mode and resistance
    parameter real gain = 2.2;
    parameter real vcm = 0.77;
    parameter real rout = 1 from (0:inf);
    // scale of the integrators' currents only
    parameter real cnorm = 1e-12 from (0:inf);

    real threshold, fcode, qcode, u, v, t, s, ln_f0, w0, inverse_q;

    analog begin
        // code pins read against half the supply
        threshold = 0.5 * V(vdd, vss);
        fcode = 32 * (V(fcode5, vss) > threshold) + 16 * (V(fcode4, vss) > threshold)
              + 8 * (V(fcode3, vss) > threshold) + 4 * (V(fcode2, vss) > threshold)
              + 2 * (V(fcode1, vss) > threshold) + (V(fcode0, vss) > threshold);
        qcode = 16 * (V(qcode4, vss) > threshold) + 8 * (V(qcode3, vss) > threshold)
              + 4 * (V(qcode2, vss) > threshold) + 2 * (V(qcode1, vss) > threshold)
              + (V(qcode0, vss) > threshold);

        u = (fcode - 31.5) / 31.5;
        v = (qcode - 15.5) / 15.5;
        t = ($temperature - `P_CELSIUS0 - 27) / 100;
        s = (V(vdd, vss) - 1.2) / 0.12;
        ln_f0 = f0_a0 + u * (f0_a1 + u * (f0_a2 + u * f0_a3))
              + t * (f0_t0 + u * (f0_t1 + u * f0_t2)) + t * t * (f0_tt0 + u * (f0_tt1 + u * f0_tt2))
              + s * (f0_s0 + u * (f0_s1 + u * f0_s2)) + s * s * (f0_ss0 + u * (f0_ss1 + u * f0_ss2))
              + t * s * (f0_ts0 + u * (f0_ts1 + u * f0_ts2));
        w0 = 2 * `M_PI * exp(ln_f0);
        inverse_q = q_b0 + v * (q_b1 + v * q_b2) + u * (q_d1 + u * q_d2);

        // d(band)/dt = w0 (gain/Q vin - low - band/Q), d(low)/dt = w0 band
        I(band) <+ cnorm * ddt(V(band));
        I(band) <+ cnorm * w0 * (V(band) * inverse_q + V(low) - gain * inverse_q * V(inp, inn));
        I(low) <+ cnorm * ddt(V(low));
        I(low) <+ -cnorm * w0 * V(band);

        // differential output about vcm
        I(voutp, vss) <+ (V(voutp, vss) - vcm - 0.5 * V(band)) / rout;
        I(voutn, vss) <+ (V(voutn, vss) - vcm + 0.5 * V(band)) / rout;
    end
endmodule
