// ep_tspc_dffe model testbench
`timescale 1ns / 1ps
module tb_ep_tspc_dffe;
    parameter real setup = 0.1;

    reg CLK = 0;
    reg D = 0;
    reg E = 1;
    reg lost = 0;
    wire Q, Q_N;

    ep_tspc_dffe dut (.CLK(CLK), .D(D), .E(E), .Q(Q), .Q_N(Q_N));

    // note an unknown output
    always @(Q or Q_N) if (Q === 1'bx || Q_N === 1'bx) lost = 1;

    `include "flip_flop_holds.vh"

    initial begin
        // capture D while E is high, and set while E is low
        #5 D = 1;
        #5 CLK = 1;
        #1 $display("capture_one %b%b", Q, Q_N);
        #4 CLK = 0;
        #1 D = 0;
        #4 CLK = 1;
        #1 $display("capture_zero %b%b", Q, Q_N);
        #4 CLK = 0;
        #2 E = 0;
        #3 CLK = 1;
        #1 $display("set_by_e %b%b", Q, Q_N);
        #4 CLK = 0;
        #2 E = 1;
        #3 CLK = 1;
        #1 $display("enabled_again %b%b", Q, Q_N);

        // move E while CLK is high
        #1 E = 0;
        #1 $display("e_while_high %b%b", Q, Q_N);
        #2 CLK = 0;
        #2 E = 1;
        #3 CLK = 1;
        #1 $display("recovered %b%b", Q, Q_N);

        // move E while CLK is low, away from its edges
        #4 CLK = 0;
        lost = 0;
        #2 E = 0;
        #1 E = 1;
        #2 CLK = 1;
        #1 $display("e_while_low %b%b %b", Q, Q_N, lost);

        // move D late, half its setup before the edge
        #4 CLK = 0;
        #5 D = 1;
        #(0.5 * setup) CLK = 1;
        #1 $display("setup_violation %b%b", Q, Q_N);

        #4 CLK = 0;
        hold_cases;

        // a 1 set while E is low, with D low through long CLK high phases
        #4 E = 0;
        phase_case(0, 0, 1, max_high_1_0 + 0.001, "high_1_disabled");
        phase_case(0, 0, 1, max_high_1_1 + 0.001, "high_1_disabled_long");
        $finish;
    end
endmodule
