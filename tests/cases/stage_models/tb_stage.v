// ep_div23_gdi model testbench: counts the CLK periods of each FOUT period
// The stage's module comes from cells/ep_div23_gdi.spice.
`timescale 1ns / 1ps
module tb_stage;
    parameter real period = 100.0;
    parameter integer mc = 0;
    parameter integer outputs = 10;

    wire MC = mc;
    wire MC_N = !mc;
    wire FOUT;
    wire OUT = FOUT;
    localparam integer longest = 4;
    `include "count.vh"

    ep_div23_gdi dut (.CLK(CLK), .MC(MC), .MC_N(MC_N), .FOUT(FOUT));
endmodule
