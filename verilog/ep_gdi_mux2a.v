// ep_gdi_mux2a functional model
`timescale 1ns / 1ps
module ep_gdi_mux2a (
    input  A0,
    input  A1,
    input  S,
    input  S_N,
    output Y
);
    // S_N must be the complement of S; the auxiliary pair is gated by it.
    assign Y = (S ^ S_N) ? (S ? A1 : A0) : 1'bx;
endmodule
