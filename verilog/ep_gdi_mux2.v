// ep_gdi_mux2 functional model
`timescale 1ns / 1ps
module ep_gdi_mux2 (
    input  A0,
    input  A1,
    input  S,
    output Y
);
    // Y is a reduced-swing output; the stated levels are in signoff/ep_weave.toml.
    assign Y = S ? A1 : A0;
endmodule
