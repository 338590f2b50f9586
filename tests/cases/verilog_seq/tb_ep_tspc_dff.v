// ep_tspc_dff model testbench
`timescale 1ns / 1ps
module tb_ep_tspc_dff;
    parameter real setup = 0.1;
    parameter real max_low_0 = 100.0;
    parameter real max_low_1 = 100.0;
    parameter real max_high_0 = 100.0;
    parameter real max_high_1 = 100.0;

    reg CLK = 0;
    reg D = 0;
    reg lost = 0;
    wire Q, Q_N;

    ep_tspc_dff dut (.CLK(CLK), .D(D), .Q(Q), .Q_N(Q_N));

    // note an unknown output
    always @(Q or Q_N) if (Q === 1'bx || Q_N === 1'bx) lost = 1;

    // Store a value on a rising edge, move D 1 ns later, and keep CLK at
    // a level for a time from the edge that starts that phase: the rise
    // itself for a high phase, a fall 5 ns after it for a low one. Print
    // whether the output was unknown at any time in that phase.
    task phase_case(input value, input data, input level, input real length, input [8*24:1] name);
        begin
            CLK = 0;
            D = value;
            #5 CLK = 1;
            #1 D = data;
            if (level) begin
                lost = 0;
                #(length - 1.0) CLK = 0;
            end else begin
                #4 CLK = 0;
                #1 lost = 0;
                #(length - 1.0) CLK = 1;
            end
            #1 $display("%0s %b", name, lost);
        end
    endtask

    // For each level and stored value: one step short of its limit and
    // one step past it with D at the other value, and past it with D at
    // the stored value.
    task hold_cases;
        begin
            phase_case(0, 1, 1, max_high_0 - 0.001, "high_0_short");
            phase_case(0, 1, 1, max_high_0 + 0.001, "high_0_long");
            phase_case(0, 0, 1, max_high_0 + 0.001, "high_0_same");
            phase_case(1, 0, 1, max_high_1 - 0.001, "high_1_short");
            phase_case(1, 0, 1, max_high_1 + 0.001, "high_1_long");
            phase_case(1, 1, 1, max_high_1 + 0.001, "high_1_same");
            phase_case(0, 1, 0, max_low_0 - 0.001, "low_0_short");
            phase_case(0, 1, 0, max_low_0 + 0.001, "low_0_long");
            phase_case(0, 0, 0, max_low_0 + 0.001, "low_0_same");
            phase_case(1, 0, 0, max_low_1 - 0.001, "low_1_short");
            phase_case(1, 0, 0, max_low_1 + 0.001, "low_1_long");
            phase_case(1, 1, 0, max_low_1 + 0.001, "low_1_same");
        end
    endtask

    initial begin
        // capture a 1, then a 0, on the rising edge
        #5 D = 1;
        #5 CLK = 1;
        #1 $display("capture_one %b%b", Q, Q_N);
        #4 CLK = 0;
        #1 D = 0;
        #4 CLK = 1;
        #1 $display("capture_zero %b%b", Q, Q_N);

        // keep the state while D moves between edges
        #1 D = 1;
        #3 CLK = 0;
        #2 D = 0;
        #1 D = 1;
        #2 $display("between_edges %b%b", Q, Q_N);

        // move D late, half its setup before the edge
        D = 0;
        #5 CLK = 1;
        #5 CLK = 0;
        #5 D = 1;
        #(0.5 * setup) CLK = 1;
        #1 $display("setup_violation %b%b", Q, Q_N);
        #4 CLK = 0;

        // recover on the next edge
        #5 CLK = 1;
        #1 $display("recovered %b%b", Q, Q_N);

        #4 CLK = 0;
        hold_cases;
        $finish;
    end
endmodule
