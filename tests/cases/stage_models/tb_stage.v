// ep_div23_gdi model testbench: counts the CLK periods of each FOUT period
// The stage's module comes from cells/ep_div23_gdi.spice, and start.vh,
// which the test writes, sets each flip-flop and latch whose stored value
// is still X after time zero.
`timescale 1ns / 1ps
module tb_stage;
    parameter real period = 100.0;
    parameter integer mc = 0;
    parameter integer outputs = 10;

    reg CLK = 0;
    wire MC = mc;
    wire MC_N = !mc;
    wire FOUT;
    integer rises = 0;
    integer seen = 0;

    ep_div23_gdi dut (.CLK(CLK), .MC(MC), .MC_N(MC_N), .FOUT(FOUT));

    always #(period / 2.0) CLK = !CLK;

    reg started = 0;
    initial begin
        `include "start.vh"
        started = 1;
    end

    // CLK rises since the last rise of FOUT, printed at each rise of FOUT
    always @(posedge CLK) rises = rises + 1;
    always @(posedge FOUT) begin
        $display("period %0d", rises);
        rises = 0;
        seen = seen + 1;
        if (seen > outputs) $finish;
    end
    always @(FOUT) if (FOUT !== 1'b0 && FOUT !== 1'b1 && started) $display("unknown %0.3f", $realtime);

    // an end when FOUT stops
    initial begin
        #(period * 4 * (outputs + 2));
        $display("stopped");
        $finish;
    end
endmodule
