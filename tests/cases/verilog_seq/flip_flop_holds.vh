// Dynamic-hold cases of a flip-flop model, included in its testbench,
// which declares CLK, D and lost

// limits of each level, stored value and data, in ns
parameter real max_low_0_0 = 100.0;
parameter real max_low_0_1 = 100.0;
parameter real max_low_1_0 = 100.0;
parameter real max_low_1_1 = 100.0;
parameter real max_high_0_0 = 100.0;
parameter real max_high_0_1 = 100.0;
parameter real max_high_1_0 = 100.0;
parameter real max_high_1_1 = 100.0;

// Store a value on a rising edge, move D to the data 1 ns later, and
// start a phase at a level: at the rise itself for a high phase, at a
// fall 5 ns after it for a low one. Clear lost as the phase starts.
task store(input value, input data, input level);
    begin
        CLK = 0;
        D = value;
        #5 CLK = 1;
        #1 D = data;
        if (level) begin
            lost = 0;
        end else begin
            #4 CLK = 0;
            #1 lost = 0;
        end
    end
endtask

// Keep CLK at the level for a time from the edge that starts the phase,
// and print whether the output was unknown at any time in that phase.
task phase_case(input value, input data, input level, input real length, input [8*32:1] name);
    begin
        store(value, data, level);
        #(length - 1.0) CLK = ~level;
        #1 $display("%0s %b", name, lost);
    end
endtask

// As phase_case, but move D to the other value at a time into the phase
// and keep the phase 1 ns longer. Print whether the output was unknown
// before the move and after it.
task moved_case(input value, input data, input level, input real moved, input [8*32:1] name);
    reg kept_before;
    begin
        store(value, data, level);
        #(moved - 1.0);
        kept_before = lost;
        D = ~data;
        #1 CLK = ~level;
        #1 $display("%0s %b%b", name, kept_before, lost);
    end
endtask

// one state: one step short of its limit and one step past it
task state_cases(input value, input data, input level, input real limit, input [8*20:1] name);
    begin
        phase_case(value, data, level, limit - 0.001, {name, "_short"});
        phase_case(value, data, level, limit + 0.001, {name, "_long"});
    end
endtask

// For each level and stored value: each data short of its limit and past
// it, and D moved into the data with the shorter limit once the phase has
// outlasted it, from the data with the longer one.
task hold_cases;
    begin
        state_cases(0, 0, 1, max_high_0_0, "high_0_0");
        state_cases(0, 1, 1, max_high_0_1, "high_0_1");
        state_cases(1, 0, 1, max_high_1_0, "high_1_0");
        state_cases(1, 1, 1, max_high_1_1, "high_1_1");
        state_cases(0, 0, 0, max_low_0_0, "low_0_0");
        state_cases(0, 1, 0, max_low_0_1, "low_0_1");
        state_cases(1, 0, 0, max_low_1_0, "low_1_0");
        state_cases(1, 1, 0, max_low_1_1, "low_1_1");
        moved_case(0, max_high_0_0 > max_high_0_1 ? 0 : 1, 1, 0.5 * (max_high_0_0 + max_high_0_1), "high_0_moved");
        moved_case(1, max_high_1_0 > max_high_1_1 ? 0 : 1, 1, 0.5 * (max_high_1_0 + max_high_1_1), "high_1_moved");
        moved_case(0, max_low_0_0 > max_low_0_1 ? 0 : 1, 0, 0.5 * (max_low_0_0 + max_low_0_1), "low_0_moved");
        moved_case(1, max_low_1_0 > max_low_1_1 ? 0 : 1, 0, 0.5 * (max_low_1_0 + max_low_1_1), "low_1_moved");
    end
endtask
