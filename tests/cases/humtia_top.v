// a digital top that places the macro

`default_nettype none

module humtia_top (
`ifdef USE_POWER_PINS
    inout wire vdd,
    inout wire vss,
`endif
    input wire enable,
    input wire [1:0] range_code,
    inout wire vref,
    inout wire photodiode,
    output wire channel_out
);
    humtia channel (
`ifdef USE_POWER_PINS
        .vdd(vdd),
        .vss(vss),
`endif
        .en(enable),
        .rng0(range_code[0]),
        .rng1(range_code[1]),
        .vref(vref),
        .pd(photodiode),
        .out(channel_out)
    );
endmodule

`default_nettype wire
