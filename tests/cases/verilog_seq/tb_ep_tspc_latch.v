// ep_tspc_latch model testbench
`timescale 1ns / 1ps
module tb_ep_tspc_latch;
    parameter real setup = 0.1;
    parameter real hold = 0.1;
    parameter real max_low_0_0 = 100.0;
    parameter real max_low_1_1 = 100.0;
    parameter real max_high_0_0 = 100.0;
    parameter real max_high_0_1 = 100.0;
    parameter real max_high_1_0 = 100.0;
    parameter real max_high_1_1 = 100.0;

    reg CLK = 0;
    reg D = 0;
    reg lost = 0;
    wire Q_N;

    ep_tspc_latch dut (.CLK(CLK), .D(D), .Q_N(Q_N));

    // note an unknown output
    always @(Q_N) if (Q_N === 1'bx) lost = 1;

    // Pass a value while CLK is low, close the latch, move D to the data
    // 1 ns later, and clear lost as the phase starts
    task close(input value, input data);
        begin
            CLK = 0;
            D = value;
            #5 CLK = 1;
            #1 D = data;
            lost = 0;
        end
    endtask

    // Keep CLK high for a time from its rise, and print whether the output
    // was unknown at any time in that phase.
    task closed_case(input value, input data, input real length, input [8*32:1] name);
        begin
            close(value, data);
            #(length - 1.0) CLK = 0;
            #1 $display("%0s %b", name, lost);
        end
    endtask

    // As closed_case, but move D to the other value at a time into the
    // phase and keep the phase 1 ns longer. Print whether the output was
    // unknown before the move and after it.
    task moved_case(input value, input data, input real moved, input [8*32:1] name);
        reg kept_before;
        begin
            close(value, data);
            #(moved - 1.0);
            kept_before = lost;
            D = ~data;
            #1 CLK = 0;
            #1 $display("%0s %b%b", name, kept_before, lost);
        end
    endtask

    // Set D while CLK is high, and keep CLK low, the latch passing D, for a
    // time from its fall.
    task open_case(input value, input real length, input [8*32:1] name);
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

        // for each state: one step short of its limit and one step past it,
        // with D at the data while the latch is closed, and D moved into
        // the data with the shorter limit once the phase has outlasted it
        closed_case(0, 0, max_high_0_0 - 0.001, "high_0_0_short");
        closed_case(0, 0, max_high_0_0 + 0.001, "high_0_0_long");
        closed_case(0, 1, max_high_0_1 - 0.001, "high_0_1_short");
        closed_case(0, 1, max_high_0_1 + 0.001, "high_0_1_long");
        closed_case(1, 0, max_high_1_0 - 0.001, "high_1_0_short");
        closed_case(1, 0, max_high_1_0 + 0.001, "high_1_0_long");
        closed_case(1, 1, max_high_1_1 - 0.001, "high_1_1_short");
        closed_case(1, 1, max_high_1_1 + 0.001, "high_1_1_long");
        moved_case(0, max_high_0_0 > max_high_0_1 ? 0 : 1, 0.5 * (max_high_0_0 + max_high_0_1), "high_0_moved");
        moved_case(1, max_high_1_0 > max_high_1_1 ? 0 : 1, 0.5 * (max_high_1_0 + max_high_1_1), "high_1_moved");
        open_case(0, max_low_0_0 - 0.001, "low_0_0_short");
        open_case(0, max_low_0_0 + 0.001, "low_0_0_long");
        open_case(1, max_low_1_1 - 0.001, "low_1_1_short");
        open_case(1, max_low_1_1 + 0.001, "low_1_1_long");
        $finish;
    end
endmodule
