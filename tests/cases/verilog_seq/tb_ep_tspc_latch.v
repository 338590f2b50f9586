// ep_tspc_latch model testbench
`timescale 1ns / 1ps
module tb_ep_tspc_latch;
    parameter real setup = 0.1;
    parameter real hold = 0.1;
    parameter real max_low_0 = 100.0;
    parameter real max_low_1 = 100.0;
    parameter real max_high_0 = 100.0;
    parameter real max_high_1 = 100.0;

    reg CLK = 0;
    reg D = 0;
    reg lost = 0;
    wire Q_N;

    ep_tspc_latch dut (.CLK(CLK), .D(D), .Q_N(Q_N));

    // note an unknown output
    always @(Q_N) if (Q_N === 1'bx) lost = 1;

    // Pass a value while CLK is low, close the latch, move D 1 ns later,
    // and keep CLK high for a time from its rise. Print whether the output
    // was unknown at any time in that phase.
    task closed_case(input value, input data, input real length, input [8*24:1] name);
        begin
            CLK = 0;
            D = value;
            #5 CLK = 1;
            #1 D = data;
            lost = 0;
            #(length - 1.0) CLK = 0;
            #1 $display("%0s %b", name, lost);
        end
    endtask

    // Set D while CLK is high, and keep CLK low, the latch passing D, for a
    // time from its fall.
    task open_case(input value, input real length, input [8*24:1] name);
        begin
            CLK = 1;
            #1 D = value;
            #4 CLK = 0;
            #1 lost = 0;
            #(length - 1.0) CLK = 1;
            #1 $display("%0s %b", name, lost);
        end
    endtask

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

        // for each level and stored value: one step short of its limit and
        // one step past it, with D at the other value while the latch is
        // closed, and past it with D at the stored value
        closed_case(0, 1, max_high_0 - 0.001, "high_0_short");
        closed_case(0, 1, max_high_0 + 0.001, "high_0_long");
        closed_case(0, 0, max_high_0 + 0.001, "high_0_same");
        closed_case(1, 0, max_high_1 - 0.001, "high_1_short");
        closed_case(1, 0, max_high_1 + 0.001, "high_1_long");
        closed_case(1, 1, max_high_1 + 0.001, "high_1_same");
        open_case(0, max_low_0 - 0.001, "low_0_short");
        open_case(0, max_low_0 + 0.001, "low_0_long");
        open_case(1, max_low_1 - 0.001, "low_1_short");
        open_case(1, max_low_1 + 0.001, "low_1_long");
        $finish;
    end
endmodule
