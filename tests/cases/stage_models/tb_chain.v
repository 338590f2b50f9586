// Two ep_div23_gdi models in a chain, the second clocked by the first's
// FOUT, as in ep_div23x2: counts the CLK periods of each FOUT1 period
`timescale 1ns / 1ps
module tb_chain;
    parameter real period = 100.0;
    parameter integer mc0 = 0;
    parameter integer mc1 = 0;
    parameter integer outputs = 10;

    wire MC0 = mc0;
    wire MC1 = mc1;
    wire FOUT0, FOUT1;
    wire OUT = FOUT1;
    localparam integer longest = 9;
    `include "count.vh"

    ep_div23_gdi s0 (.CLK(CLK), .MC(MC0), .MC_N(!MC0), .FOUT(FOUT0));
    ep_div23_gdi s1 (.CLK(FOUT0), .MC(MC1), .MC_N(!MC1), .FOUT(FOUT1));
endmodule
