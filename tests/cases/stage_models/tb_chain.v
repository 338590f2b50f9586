// Two ep_div23_gdi models in a chain, the second clocked by the first's
// FOUT, as in ep_div23x2: counts the CLK periods of each FOUT1 period
`timescale 1ns / 1ps
module tb_chain;
    parameter real period = 100.0;
    parameter integer mc0 = 0;
    parameter integer mc1 = 0;
    parameter integer outputs = 10;

    reg CLK = 0;
    wire MC0 = mc0;
    wire MC1 = mc1;
    wire FOUT0, FOUT1;
    integer rises = 0;
    integer seen = 0;

    ep_div23_gdi s0 (.CLK(CLK), .MC(MC0), .MC_N(!MC0), .FOUT(FOUT0));
    ep_div23_gdi s1 (.CLK(FOUT0), .MC(MC1), .MC_N(!MC1), .FOUT(FOUT1));

    always #(period / 2.0) CLK = !CLK;

    reg started = 0;
    initial begin
        `include "start.vh"
        started = 1;
    end

    always @(posedge CLK) rises = rises + 1;
    always @(posedge FOUT1) begin
        $display("period %0d", rises);
        rises = 0;
        seen = seen + 1;
        if (seen > outputs) $finish;
    end
    always @(FOUT1) if (FOUT1 !== 1'b0 && FOUT1 !== 1'b1 && started) $display("unknown %0.3f", $realtime);

    initial begin
        #(period * 9 * (outputs + 2));
        $display("stopped");
        $finish;
    end
endmodule
