// humtia photodiode transimpedance channel, behavioural model

`include "constants.vams"
`include "disciplines.vams"

module humtia(vdd, vss, en, rng0, rng1, vref, pd, out);
    inout vdd, vss, en, rng0, rng1, vref, pd, out;
    electrical vdd, vss, en, rng0, rng1, vref, pd, out;
    electrical tia_out, stage1, stage2, out_pole, out_slope, out_second, out_second_slope, awake, kick;
    electrical tia_noise, out_amp_noise, r1_noise;

    // Parameters of range 0 carry no suffix, those of ranges 1 and 2 end in
    // _1 and _2. Rf includes its range switch.

    // feedback network and input
    parameter real rf = 250e3 from (0:inf);
    parameter real rf_1 = 50e3 from (0:inf);
    parameter real rf_2 = 10e3 from (0:inf);
    parameter real cf = 8.5e-12 from [0:inf);
    parameter real cf_1 = 10.6e-12 from [0:inf);
    parameter real cf_2 = 21.25e-12 from [0:inf);
    parameter real cin = 15e-12 from [0:inf);
    parameter real cin_1 = 15e-12 from [0:inf);
    parameter real cin_2 = 15e-12 from [0:inf);

    // TIA op-amp, loaded by its range's feedback
    parameter real a0 = 1e4 from (0:inf);
    parameter real a0_1 = 1e4 from (0:inf);
    parameter real a0_2 = 1e4 from (0:inf);
    parameter real f1 = 300 from (0:inf);
    parameter real f1_1 = 300 from (0:inf);
    parameter real f1_2 = 300 from (0:inf);
    parameter real f2 = 10e6 from (0:inf);
    parameter real f2_1 = 10e6 from (0:inf);
    parameter real f2_2 = 10e6 from (0:inf);
    parameter real fz = 1e9 from (0:inf);
    parameter real fz_1 = 1e9 from (0:inf);
    parameter real fz_2 = 1e9 from (0:inf);
    parameter real slew_rate = 20e6 from (0:inf);

    // TIA input noise: white and 1/f voltage (V^2/Hz, V^2 at 1 Hz), white current (A^2/Hz)
    parameter real vnoise_white = 1e-17 from [0:inf);
    parameter real vnoise_white_1 = 1e-17 from [0:inf);
    parameter real vnoise_white_2 = 1e-17 from [0:inf);
    parameter real vnoise_flicker = 1e-13 from [0:inf);
    parameter real vnoise_flicker_1 = 1e-13 from [0:inf);
    parameter real vnoise_flicker_2 = 1e-13 from [0:inf);
    parameter real inoise_white = 0 from [0:inf);
    parameter real inoise_white_1 = 0 from [0:inf);
    parameter real inoise_white_2 = 0 from [0:inf);

    // out_amp, with its input noise (R2's included)
    parameter real r1 = 20e3 from (0:inf);
    parameter real r2 = 60e3 from (0:inf);
    parameter real loop_error = 1.0 from (0:inf);
    parameter real out_f1 = 700e3 from (0:inf);
    parameter real out_q1 = 0.7 from (0:inf);
    parameter real out_f2 = 700e3 from (0:inf);
    parameter real out_q2 = 0.3 from (0:inf);
    parameter real out_zero = 300e3 from (0:inf);
    parameter real rout = 1.0 from (0:inf);
    parameter real slew_rise = 0.14e6 from (0:inf);
    parameter real slew_fall = 0.2e6 from (0:inf);
    parameter real out_amp_white = 0 from [0:inf);
    parameter real out_amp_flicker = 0 from [0:inf);

    // limits
    parameter real out_floor = 0.05 from [0:inf);
    parameter real out_headroom = 0.15 from [0:inf);
    parameter real knee = 0.02 from (0:inf);

    // supply, logic pins, holds and wake-up
    parameter real idd_on = 280e-6 from [0:inf);
    parameter real idd_on_1 = 280e-6 from [0:inf);
    parameter real idd_on_2 = 340e-6 from [0:inf);
    parameter real idd_off = 0.23e-9 from [0:inf);
    parameter real pin_threshold = 0.5 from (0:1);
    parameter real pin_width = 0.03 from (0:inf);
    parameter real tau_wake = 1e-6 from (0:inf);
    parameter real r_hold = 1.5e3 from (0:inf);
    parameter real q_wake = 0 from [0:inf);
    parameter real tau_kick = 0.5e-6 from (0:inf);

    // res_xhigh_po temperature law; zero for the simulator's own law
    parameter real tc1 = 0;
    parameter real tc2 = 0;
    parameter real tnom = 25;

    real heat, law, select0, select1, g_feedback, c_feedback, c_input;
    real gain_tia, pole1, pole2, zero, idd_range, white, flicker, current;
    real r1_t, gain, error, swing, lift, rate, shaped, low, high, enable, target;

    analog function real lncosh;
        input x;
        real x;
        lncosh = abs(x) + ln(1 + exp(-2 * abs(x))) - ln(2);
    endfunction

    // its slope is 1 between low and high and falls away outside as a tanh
    analog function real clamp;
        input x, low, high, knee;
        real x, low, high, knee;
        clamp = 0.5 * (low + high) + 0.5 * knee * (lncosh((x - low) / knee) - lncosh((x - high) / knee));
    endfunction

    // a logic pin as a level from 0 to 1
    analog function real level;
        input pin, supply, threshold, width;
        real pin, supply, threshold, width;
        level = 0.5 * (1 + tanh((pin - threshold * supply) / width));
    endfunction

    // rng1 selects range 2 whatever rng0 is, as in the circuit
    analog function real pick;
        input select0, select1, x0, x1, x2;
        real select0, select1, x0, x1, x2;
        pick = (1 - select1) * ((1 - select0) * x0 + select0 * x1) + select1 * x2;
    endfunction

    analog begin
        heat = $temperature - (tnom + `P_CELSIUS0);
        law = 1 + tc1 * heat + tc2 * heat * heat;
        r1_t = r1 * law;
        gain = loop_error * (1 + r2 / r1_t);

        // enable state, and the charge that the waking TIA puts on Cf
        target = level(V(en, vss), V(vdd, vss), pin_threshold, pin_width);
        I(awake) <+ V(awake) - target;
        I(awake) <+ tau_wake * ddt(V(awake));
        enable = V(awake);
        I(kick) <+ V(kick) - V(awake);
        I(kick) <+ tau_kick * ddt(V(kick));

        // range
        select0 = level(V(rng0, vss), V(vdd, vss), pin_threshold, pin_width);
        select1 = level(V(rng1, vss), V(vdd, vss), pin_threshold, pin_width);
        g_feedback = pick(select0, select1, 1 / rf, 1 / rf_1, 1 / rf_2) / law;
        c_feedback = pick(select0, select1, cf, cf_1, cf_2);
        c_input = pick(select0, select1, cin, cin_1, cin_2);
        gain_tia = pick(select0, select1, a0, a0_1, a0_2);
        pole1 = pick(select0, select1, f1, f1_1, f1_2);
        pole2 = pick(select0, select1, f2, f2_1, f2_2);
        zero = pick(select0, select1, fz, fz_1, fz_2);
        idd_range = pick(select0, select1, idd_on, idd_on_1, idd_on_2);
        white = pick(select0, select1, vnoise_white, vnoise_white_1, vnoise_white_2);
        flicker = pick(select0, select1, vnoise_flicker, vnoise_flicker_1, vnoise_flicker_2);
        current = pick(select0, select1, inoise_white, inoise_white_1, inoise_white_2);

        // supply
        I(vdd, vss) <+ idd_off + enable * (idd_range - idd_off);

        // feedback network and input
        I(pd, tia_out) <+ g_feedback * V(pd, tia_out) + c_feedback * ddt(V(pd, tia_out));
        I(pd, tia_out) <+ white_noise(4 * `P_K * $temperature * g_feedback, "rf");
        I(pd, vss) <+ c_input * ddt(V(pd, vss));
        I(pd, vss) <+ white_noise(current, "tia_current");
        I(pd, vss) <+ q_wake * ddt(V(kick));
        I(pd, vref) <+ (1 - enable) * V(pd, vref) / r_hold;

        // TIA input noise as a voltage in series with the input
        I(tia_noise) <+ V(tia_noise);
        I(tia_noise) <+ white_noise(white, "tia_white");
        I(tia_noise) <+ flicker_noise(flicker, 1, "tia_flicker");

        // TIA op-amp: two poles and the left-half-plane zero of its nulling
        // resistor, the first pole limited to the slew rate, resting at vref when off
        error = V(vref, pd) + V(tia_noise);
        swing = slew_rate / (`M_TWO_PI * pole1);
        I(stage1) <+ V(stage1) - enable * swing * tanh(gain_tia * error / swing) - (1 - enable) * V(vref, vss);
        // the first pole goes with the bias, so stage 1 rests at vref as soon as the amplifier is off
        I(stage1) <+ enable * ddt(V(stage1)) / (`M_TWO_PI * pole1);
        I(stage2) <+ V(stage2) - V(stage1) - ddt(V(stage1)) / (`M_TWO_PI * zero);
        I(stage2) <+ ddt(V(stage2)) / (`M_TWO_PI * pole2);
        // the TIA output swings to within 10 mV of either rail
        V(tia_out, vss) <+ clamp(V(stage2), 0, V(vdd, vss), knee);

        // R1 noise current into the gain network, seen at out as R2 times it
        I(r1_noise) <+ V(r1_noise) / r1_t;
        I(r1_noise) <+ white_noise(4 * `P_K * $temperature / r1_t, "r1");

        // out_amp input noise
        I(out_amp_noise) <+ V(out_amp_noise);
        I(out_amp_noise) <+ white_noise(out_amp_white, "out_amp_white");
        I(out_amp_noise) <+ flicker_noise(out_amp_flicker, 1, "out_amp_flicker");

        // out_amp: gain with two closed-loop pole pairs and the zero of its
        // AC-coupled path, the first pair slewing at no more than its slew rates
        lift = gain * (V(tia_out, vref) + V(out_amp_noise)) + (r2 / r1_t) * V(r1_noise);
        rate = clamp(`M_TWO_PI * out_f1 * V(out_slope), -slew_fall, slew_rise, 0.05 * min(slew_rise, slew_fall));
        I(out_pole) <+ (ddt(V(out_pole)) - rate) / (`M_TWO_PI * out_f1);
        I(out_slope) <+ ddt(V(out_slope)) / (`M_TWO_PI * out_f1) + V(out_slope) / out_q1 + V(out_pole) - lift;
        I(out_second) <+ ddt(V(out_second)) / (`M_TWO_PI * out_f2) - V(out_second_slope);
        I(out_second_slope) <+ ddt(V(out_second_slope)) / (`M_TWO_PI * out_f2) + V(out_second_slope) / out_q2
                               + V(out_second) - V(out_pole);
        shaped = V(out_second) + (out_f2 / out_zero) * V(out_second_slope);

        // output limit and rout, held at vref while off
        low = out_floor;
        high = V(vdd, vss) - out_headroom;
        I(out, vss) <+ (V(out, vss) - clamp(V(vref, vss) + enable * shaped, low, high, knee)) / rout;
        I(out, vref) <+ V(out, vref) / (r1_t + r2);
    end
endmodule
