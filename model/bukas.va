`include "disciplines.vams"
`include "constants.vams"

// |S21|(k, t) = 2 |Yin(t)| |c(k, t)| |Zt(t)| at f0, each term a ratio at
// one cut of the amplifier, taken from the block benches at one corner
module bukas(rfin, rfout, gain0, gain1, gain2, gain3, gain4, gain5, gain6,
             trim0, trim1, trim2, trim3, vdd, vss);
    inout rfin, rfout, gain0, gain1, gain2, gain3, gain4, gain5, gain6;
    inout trim0, trim1, trim2, trim3, vdd, vss;
    electrical rfin, rfout, gain0, gain1, gain2, gain3, gain4, gain5, gain6;
    electrical trim0, trim1, trim2, trim3, vdd, vss;

    // input term: array input current per volt of source emf, at trim code 8,
    // and its power-law exponents on I(t) below and above code 8
    parameter real yin = 20m from (0:inf);
    parameter real yin_low = 0;
    parameter real yin_high = 0;

    // array term: common-gate input current over array input current, at
    // gain code k and trim code 8, with its exponents
    parameter real c0 = 0.1 from (0:inf);
    parameter real c1 = 0.14 from (0:inf);
    parameter real c2 = 0.2 from (0:inf);
    parameter real c3 = 0.28 from (0:inf);
    parameter real c4 = 0.4 from (0:inf);
    parameter real c5 = 0.56 from (0:inf);
    parameter real c6 = 0.8 from (0:inf);
    parameter real c7 = 1.1 from (0:inf);
    parameter real c0_low = 0;
    parameter real c1_low = 0;
    parameter real c2_low = 0;
    parameter real c3_low = 0;
    parameter real c4_low = 0;
    parameter real c5_low = 0;
    parameter real c6_low = 0;
    parameter real c7_low = 0;
    parameter real c0_high = 0;
    parameter real c1_high = 0;
    parameter real c2_high = 0;
    parameter real c3_high = 0;
    parameter real c4_high = 0;
    parameter real c5_high = 0;
    parameter real c6_high = 0;
    parameter real c7_high = 0;

    // output term: rfout into 50 ohm per ampere into the common-gate stage
    parameter real zt = 60 from (0:inf);
    parameter real zt_low = 0;
    parameter real zt_high = 0;

    // reference current at each trim code
    parameter real iref0 = 130u from (0:inf);
    parameter real iref1 = 133u from (0:inf);
    parameter real iref2 = 136u from (0:inf);
    parameter real iref3 = 139u from (0:inf);
    parameter real iref4 = 142u from (0:inf);
    parameter real iref5 = 145u from (0:inf);
    parameter real iref6 = 148u from (0:inf);
    parameter real iref7 = 151u from (0:inf);
    parameter real iref8 = 155u from (0:inf);
    parameter real iref9 = 159u from (0:inf);
    parameter real iref10 = 163u from (0:inf);
    parameter real iref11 = 167u from (0:inf);
    parameter real iref12 = 171u from (0:inf);
    parameter real iref13 = 175u from (0:inf);
    parameter real iref14 = 180u from (0:inf);
    parameter real iref15 = 185u from (0:inf);

    // ports, fitted to s11 and s22 at f0 at the top code
    parameter real rin = 50 from (0:inf);
    parameter real cin = 0;
    parameter real rout = 50 from (0:inf);
    parameter real cout = 0;

    // the system that the gain is defined in: 50 ohm behind each pad
    parameter real rsys = 50 from (0:inf);
    parameter real cpad = 100f from [0:inf);
    parameter real f0 = 2.44G from (0:inf);

    real half, code, trim, iref_t, ratio, upper;
    real gain_in, gain_array, gain_out, s21;
    real w, input_loss, output_g, output_b, gt;

    analog begin
        // static pins against half the supply
        half = 0.5 * V(vdd, vss);
        code = (V(gain0, vss) > half) + (V(gain1, vss) > half) + (V(gain2, vss) > half)
             + (V(gain3, vss) > half) + (V(gain4, vss) > half) + (V(gain5, vss) > half)
             + (V(gain6, vss) > half);
        trim = (V(trim0, vss) > half) + 2 * (V(trim1, vss) > half)
             + 4 * (V(trim2, vss) > half) + 8 * (V(trim3, vss) > half);

        // I(t) / I(8)
        if (trim < 0.5) iref_t = iref0;
        else if (trim < 1.5) iref_t = iref1;
        else if (trim < 2.5) iref_t = iref2;
        else if (trim < 3.5) iref_t = iref3;
        else if (trim < 4.5) iref_t = iref4;
        else if (trim < 5.5) iref_t = iref5;
        else if (trim < 6.5) iref_t = iref6;
        else if (trim < 7.5) iref_t = iref7;
        else if (trim < 8.5) iref_t = iref8;
        else if (trim < 9.5) iref_t = iref9;
        else if (trim < 10.5) iref_t = iref10;
        else if (trim < 11.5) iref_t = iref11;
        else if (trim < 12.5) iref_t = iref12;
        else if (trim < 13.5) iref_t = iref13;
        else if (trim < 14.5) iref_t = iref14;
        else iref_t = iref15;
        ratio = iref_t / iref8;
        upper = trim > 8.5;

        // X(t) = X(8) (I(t) / I(8))^a, one exponent each side of code 8
        gain_in = yin * pow(ratio, upper ? yin_high : yin_low);
        gain_out = zt * pow(ratio, upper ? zt_high : zt_low);
        if (code < 0.5) gain_array = c0 * pow(ratio, upper ? c0_high : c0_low);
        else if (code < 1.5) gain_array = c1 * pow(ratio, upper ? c1_high : c1_low);
        else if (code < 2.5) gain_array = c2 * pow(ratio, upper ? c2_high : c2_low);
        else if (code < 3.5) gain_array = c3 * pow(ratio, upper ? c3_high : c3_low);
        else if (code < 4.5) gain_array = c4 * pow(ratio, upper ? c4_high : c4_low);
        else if (code < 5.5) gain_array = c5 * pow(ratio, upper ? c5_high : c5_low);
        else if (code < 6.5) gain_array = c6 * pow(ratio, upper ? c6_high : c6_low);
        else gain_array = c7 * pow(ratio, upper ? c7_high : c7_low);

        s21 = 2 * gain_in * gain_array * gain_out;

        // transconductance that gives s21 between rsys ports at f0:
        // |S21| = 2 gt |V(rfin) / emf| |Zout|
        w = 2 * `M_PI * f0;
        input_loss = sqrt(pow(1 + rsys / rin, 2) + pow(rsys * w * (cin + cpad), 2));
        output_g = 1 / rout + 1 / rsys;
        output_b = w * (cout + cpad);
        gt = 0.5 * s21 * input_loss * sqrt(output_g * output_g + output_b * output_b);

        I(rfin, vss) <+ V(rfin, vss) / rin + cin * ddt(V(rfin, vss));
        I(rfout, vss) <+ V(rfout, vss) / rout + cout * ddt(V(rfout, vss)) + gt * V(rfin, vss);
    end
endmodule
