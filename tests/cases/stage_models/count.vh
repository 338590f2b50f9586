// Clock, start and count of a stage model testbench, included in the
// testbench, which declares period, outputs, the output OUT and longest,
// the most CLK periods of one output period. It prints the CLK rises of
// each OUT period at each rise of OUT, and any time at which OUT is unknown.

reg CLK = 0;
integer rises = 0;
integer seen = 0;
reg started = 0;

always #(period / 2.0) CLK = !CLK;

// start.vh, which the test writes, sets each flip-flop and latch whose
// stored value is still X after time zero
initial begin
    `include "start.vh"
    started = 1;
end

always @(posedge CLK) rises = rises + 1;
always @(posedge OUT) begin
    $display("period %0d", rises);
    rises = 0;
    seen = seen + 1;
    if (seen > outputs) $finish;
end
always @(OUT) if (OUT !== 1'b0 && OUT !== 1'b1 && started) $display("unknown %0.3f", $realtime);

// an end when OUT stops
initial begin
    #(period * longest * (outputs + 2));
    $display("stopped");
    $finish;
end
