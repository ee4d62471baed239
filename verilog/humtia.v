// humtia photodiode transimpedance channel, blackbox for a digital top

`default_nettype none

(* blackbox *)
module humtia (
`ifdef USE_POWER_PINS
    inout wire vdd,
    inout wire vss,
`endif
    input wire en,
    input wire rng0,
    input wire rng1,
    inout wire vref,
    inout wire pd,
    output wire out
);
endmodule

`default_nettype wire
