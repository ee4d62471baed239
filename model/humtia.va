// humtia photodiode transimpedance channel, behavioural model

`include "constants.vams"
`include "disciplines.vams"

module humtia(vdd, vss, en, vref, pd, out);
    inout vdd, vss, en, vref, pd, out;
    electrical vdd, vss, en, vref, pd, out;
    electrical tia_out, stage1, stage2, out_pole, out_slope, awake, amp_noise, r1_noise;

    // feedback network
    parameter real rf = 250e3 from (0:inf);
    parameter real cf = 8.5e-12 from [0:inf);
    parameter real cin = 15e-12 from [0:inf);

    // TIA op-amp, loaded
    parameter real a0 = 1e4 from (0:inf);
    parameter real f1 = 300 from (0:inf);
    parameter real f2 = 10e6 from (0:inf);
    parameter real slew_rate = 20e6 from (0:inf);

    // out_amp
    parameter real r1 = 20e3 from (0:inf);
    parameter real r2 = 60e3 from (0:inf);
    parameter real loop_error = 1.0 from (0:inf);
    parameter real fo = 320e3 from (0:inf);
    parameter real q = 0.8 from (0:inf);
    parameter real rout = 1.0 from (0:inf);

    // limits
    parameter real out_floor = 0.05 from [0:inf);
    parameter real out_headroom = 0.15 from [0:inf);
    parameter real knee = 0.02 from (0:inf);

    // supply, enable and holds
    parameter real idd_on = 280e-6 from [0:inf);
    parameter real idd_off = 0.2e-9 from [0:inf);
    parameter real en_threshold = 0.5 from (0:1);
    parameter real en_width = 0.03 from (0:inf);
    parameter real tau_wake = 3e-6 from (0:inf);
    parameter real r_hold = 1.5e3 from (0:inf);

    // amplifier input noise: white and 1/f voltage (V^2/Hz, V^2 at 1 Hz), white current (A^2/Hz)
    parameter real en_white = 1e-17 from [0:inf);
    parameter real en_flicker = 1e-13 from [0:inf);
    parameter real in_white = 0 from [0:inf);

    // res_xhigh_po temperature law; zero for the simulator's own law
    parameter real tc1 = 0;
    parameter real tc2 = 0;
    parameter real tnom = 25;

    real heat, rf_t, r1_t, gain, error, swing, lift, low, high, enable, target;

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

    analog begin
        heat = $temperature - (tnom + `P_CELSIUS0);
        rf_t = rf * (1 + tc1 * heat + tc2 * heat * heat);
        r1_t = r1 * (1 + tc1 * heat + tc2 * heat * heat);
        gain = loop_error * (1 + r2 / r1_t);

        // enable state
        target = 0.5 * (1 + tanh((V(en, vss) - en_threshold * V(vdd, vss)) / en_width));
        I(awake) <+ V(awake) - target;
        I(awake) <+ tau_wake * ddt(V(awake));
        enable = V(awake);

        // supply
        I(vdd, vss) <+ idd_off + enable * (idd_on - idd_off);

        // feedback network and input
        I(pd, tia_out) <+ V(pd, tia_out) / rf_t + cf * ddt(V(pd, tia_out));
        I(pd, tia_out) <+ white_noise(4 * `P_K * $temperature / rf_t, "rf");
        I(pd, vss) <+ cin * ddt(V(pd, vss));
        I(pd, vss) <+ white_noise(in_white, "amplifier_current");
        I(pd, vref) <+ (1 - enable) * V(pd, vref) / r_hold;

        // amplifier input noise as a voltage in series with the input
        I(amp_noise) <+ V(amp_noise);
        I(amp_noise) <+ white_noise(en_white, "amplifier_white");
        I(amp_noise) <+ flicker_noise(en_flicker, 1, "amplifier_flicker");

        // TIA op-amp: two poles, the first limited to the slew rate, resting at vref when off
        error = V(vref, pd) + V(amp_noise);
        swing = slew_rate / (`M_TWO_PI * f1);
        I(stage1) <+ V(stage1) - enable * swing * tanh(a0 * error / swing) - (1 - enable) * V(vref, vss);
        // the first pole goes with the bias, so stage 1 rests at vref as soon as the amplifier is off
        I(stage1) <+ enable * ddt(V(stage1)) / (`M_TWO_PI * f1);
        I(stage2) <+ V(stage2) - V(stage1);
        I(stage2) <+ ddt(V(stage2)) / (`M_TWO_PI * f2);
        // the TIA output swings to within 10 mV of either rail
        V(tia_out, vss) <+ clamp(V(stage2), 0, V(vdd, vss), knee);

        // R1 noise current into the gain network, seen at out as R2 times it
        I(r1_noise) <+ V(r1_noise) / r1_t;
        I(r1_noise) <+ white_noise(4 * `P_K * $temperature / r1_t, "r1");

        // out_amp: gain with its closed-loop pole pair, then the output limit and rout
        lift = gain * V(tia_out, vref) + (r2 / r1_t) * V(r1_noise);
        I(out_pole) <+ ddt(V(out_pole)) / (`M_TWO_PI * fo) - V(out_slope);
        I(out_slope) <+ ddt(V(out_slope)) / (`M_TWO_PI * fo) + V(out_slope) / q + V(out_pole) - lift;
        low = out_floor;
        high = V(vdd, vss) - out_headroom;
        I(out, vss) <+ (V(out, vss) - clamp(V(vref, vss) + enable * V(out_pole), low, high, knee)) / rout;
        I(out, vref) <+ V(out, vref) / (r1_t + r2);
    end
endmodule
