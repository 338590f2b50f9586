// ep_tspc_latch model testbench
`timescale 1ns / 1ps
module tb_ep_tspc_latch;
    parameter real setup = 0.1;
    parameter real hold = 0.1;
    parameter real max_low = 100.0;
    parameter real max_high = 100.0;

    reg CLK = 0;
    reg D = 0;
    reg lost = 0;
    wire Q_N;

    ep_tspc_latch dut (.CLK(CLK), .D(D), .Q_N(Q_N));

    // note an unknown output
    always @(Q_N) if (Q_N === 1'bx) lost = 1;

    initial begin
        // pass D while CLK is low
        #5 D = 1;
        #1 $display("open_one %b", Q_N);
        #1 D = 0;
        #1 $display("open_zero %b", Q_N);

        // keep the state while CLK is high
        #2 CLK = 1;
        #1 D = 1;
        #1 $display("closed %b", Q_N);

        // pass D again once CLK falls
        #3 CLK = 0;
        #1 $display("reopened %b", Q_N);

        // move D late, half its setup before the closing edge
        #4 D = 0;
        #(0.5 * setup) CLK = 1;
        #1 $display("setup_violation %b", Q_N);
        #4 CLK = 0;
        #5 D = 0;

        // move D early, half its hold after the closing edge
        #5 CLK = 1;
        #(0.5 * hold) D = 1;
        #1 $display("hold_violation %b", Q_N);
        #4 CLK = 0;

        // hold CLK high one step short of its limit, then one step past it
        #5 CLK = 1;
        #1 lost = 0;
        #(max_high - 1.001) CLK = 0;
        #5 $display("high_short %b", lost);
        CLK = 1;
        #1 lost = 0;
        #(max_high - 0.999) CLK = 0;
        #1 $display("high_long %b", lost);

        // hold CLK low one step short of its limit, then one step past it
        #4 CLK = 1;
        #5 CLK = 0;
        #1 lost = 0;
        #(max_low - 1.001) CLK = 1;
        #1 $display("low_short %b", lost);
        #4 CLK = 0;
        #1 lost = 0;
        #(max_low - 0.999) CLK = 1;
        #1 $display("low_long %b", lost);
        $finish;
    end
endmodule
