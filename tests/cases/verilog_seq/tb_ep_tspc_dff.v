// ep_tspc_dff model testbench
`timescale 1ns / 1ps
module tb_ep_tspc_dff;
    parameter real setup = 0.1;

    reg CLK = 0;
    reg D = 0;
    reg lost = 0;
    wire Q, Q_N;

    ep_tspc_dff dut (.CLK(CLK), .D(D), .Q(Q), .Q_N(Q_N));

    // note an unknown output
    always @(Q or Q_N) if (Q === 1'bx || Q_N === 1'bx) lost = 1;

    `include "flip_flop_holds.vh"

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
