// ep_gdi_and2 functional model
`timescale 1ns / 1ps
module ep_gdi_and2 (
    input  A,
    input  B,
    output Y
);
    // Y is a reduced-swing output; the stated levels are in signoff/ep_weave.toml.
    assign Y = A & B;
endmodule
