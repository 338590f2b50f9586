// Dynamic-hold cases of a flip-flop model, included in its testbench,
// which declares CLK, D, lost and the parameters max_low_0 to max_high_1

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
