// Control logic reset test

`timescale 1ns / 1ps

module reset_test;

    localparam real Period = 1000.0;
    localparam int Width = 75;          // output bits of tintap_ctrl

    logic        clk;
    logic        reset_n;
    logic [9:0]  code;
    logic        comparator_out;
    logic        idle;
    wire  [31:0] coarse_select;
    wire  [31:0] fine_select;
    wire  [4:0]  trim;
    wire         centre;
    wire         run;
    wire         bias_enable;
    wire         auto_zero;
    wire         latch;
    wire         cal_done;

    wire  [Width - 1:0] outputs = {coarse_select, fine_select, trim, centre, run, bias_enable,
                                   auto_zero, latch, cal_done};
    logic [Width - 1:0] unknown = '0;
    int seed = 20261225;

    tintap_ctrl dut (
        .clk(clk), .reset_n(reset_n), .code(code), .comparator_out(comparator_out),
        .idle(idle), .coarse_select(coarse_select), .fine_select(fine_select), .trim(trim),
        .centre(centre), .run(run), .bias_enable(bias_enable), .auto_zero(auto_zero),
        .latch(latch), .cal_done(cal_done)
    );

    // Mark the output bits that are X or Z now
    task automatic sample(input string when);
        int count = 0;
        for (int index = 0; index < Width; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown[index] = 1'b1;
                count++;
            end
        end
        $display("reset test: %s: %0d of %0d output bits unknown", when, count, Width);
    endtask

    // Drive one clock cycle with random inputs
    task automatic random_cycle;
        code = $random(seed);
        comparator_out = $random(seed);
        idle = $random(seed);
        #(Period / 2) clk = 1'b1;
        code = $random(seed);
        comparator_out = $random(seed);
        idle = $random(seed);
        #(Period / 2) clk = 1'b0;
    endtask

    initial begin
        // Start with every input unknown
        clk = 1'bx;
        reset_n = 1'bx;
        code = 'x;
        comparator_out = 1'bx;
        idle = 1'bx;

        // Assert reset with the other inputs unknown
        #10 reset_n = 1'b0;
        #10 sample("RESET_N low, clock and inputs unknown");

        // Clock random inputs while reset is held
        clk = 1'b0;
        repeat (4) random_cycle();
        sample("RESET_N low, four random cycles");

        // Release and keep clocking random inputs
        #(Period / 4) reset_n = 1'b1;
        repeat (200) random_cycle();
        sample("RESET_N released, 200 random cycles");

        // Print the output bits unknown at any sample
        for (int index = 0; index < Width; index++)
            if (unknown[index]) $display("reset test: output bit %0d unknown", index);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
