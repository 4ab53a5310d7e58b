// Control logic bench

`timescale 1ns / 1ps

module logic_bench;

    localparam real Period = 1000.0;
    localparam int DoneEdge = 76;       // 2 synchroniser + 14 wait + 5 steps of 12
    localparam int EdgeLimit = 200;     // edges to wait for CAL_DONE before a miss
    localparam int CalibrationTap = 16;
    localparam int Groups = 9;

    // Name the check groups
    localparam int FinalTrim = 0;
    localparam int DoneCycle = 1;
    localparam int CodeIgnored = 2;
    localparam int CodeRegistered = 3;
    localparam int OneHot = 4;
    localparam int Phases = 5;
    localparam int TrialHeld = 6;
    localparam int Restart = 7;
    localparam int ReleaseEdge = 8;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic [9:0]  code = '0;
    logic        comparator_out;
    logic [31:0] coarse_select;
    logic [31:0] fine_select;
    logic [4:0]  trim;
    logic        centre;
    logic        run;
    logic        bias_enable;
    logic        auto_zero;
    logic        latch;
    logic        cal_done;

    int checks = 0;
    int failures = 0;
    int group_checks [Groups];
    int group_failures [Groups];
    string group_names [Groups];

    int seed = 20261225;
    int target = 16;
    int offset_eighths = 4;     // balance above the target code, in eighths of a step
    int edges = 0;              // rising edges since the release
    bit phase_checking = 1'b0;
    logic [4:0] trial_at_zero;

    tintap_ctrl dut (
        .clk(clk), .reset_n(reset_n), .code(code), .comparator_out(comparator_out),
        .coarse_select(coarse_select), .fine_select(fine_select), .trim(trim),
        .centre(centre), .run(run), .bias_enable(bias_enable), .auto_zero(auto_zero),
        .latch(latch), .cal_done(cal_done)
    );

    // Run the clock at 1 MHz
    always #(Period / 2) clk = ~clk;

    // Model the comparator
    // Source minus sink is (target + offset - trial) steps; the sink is below the
    // source while the trial code is below the balance. Unknown outside the latch
    // phase, so a decision taken at the wrong time shows.
    assign comparator_out = latch ? (int'(trim) * 8 < target * 8 + offset_eighths) : 1'bx;

    // Count a check
    task automatic check(input int group, input bit passed, input string what);
        checks++;
        group_checks[group]++;
        if (!passed) begin
            failures++;
            group_failures[group]++;
            $display("miss: %s: %s (time %0.0f ns, target %0d, edge %0d)",
                     group_names[group], what, $realtime, target, edges);
        end
    endtask

    // Give the phase outputs expected after a rising edge
    // Order: run, auto_zero, latch, bias_enable, centre, cal_done.
    function automatic logic [5:0] expected_phase(input int number);
        int count;
        if (number <= 2) return 6'b100000;
        if (number <= 15) return 6'b100100;
        if (number == 16) return 6'b110100;
        if (number >= DoneEdge) return 6'b100011;
        count = (number - 17) % 12;
        if (count == 0 || count == 11) return 6'b110100;
        if (count <= 8) return 6'b000100;
        return 6'b001100;
    endfunction

    // Count edges since the release
    always @(negedge reset_n) edges = 0;

    // Check every rising edge
    always @(posedge clk) begin
        if (reset_n === 1'b1) edges++;

        // Check the trial code holds from auto-zero to latch
        if (auto_zero === 1'b1) trial_at_zero = trim;
        if (latch === 1'b1)
            check(TrialHeld, trim === trial_at_zero,
                  $sformatf("trial %b at latch, %b at auto-zero", trim, trial_at_zero));

        #1;
        check(OneHot, $countones(coarse_select) == 1 && $countones(fine_select) == 1
                      && !$isunknown({coarse_select, fine_select}),
              $sformatf("coarse %h fine %h", coarse_select, fine_select));
        if (phase_checking && reset_n === 1'b1)
            check(Phases, {run, auto_zero, latch, bias_enable, centre, cal_done}
                          === expected_phase(edges),
                  $sformatf("edge %0d: run, auto_zero, latch, bias_enable, centre, cal_done %b, expected %b",
                            edges, {run, auto_zero, latch, bias_enable, centre, cal_done},
                            expected_phase(edges)));
    end

    // Hold reset for a few cycles, then release between edges
    task automatic reset_and_release(input int goal, input int eighths);
        @(negedge clk);
        reset_n = 1'b0;
        repeat (3) @(negedge clk);
        target = goal;
        offset_eighths = eighths;
        #(Period / 4) reset_n = 1'b1;
    endtask

    // Wait for CAL_DONE while changing CODE, and check the selects hold
    task automatic wait_done(output int done_edge);
        done_edge = 0;
        while (done_edge == 0 && edges < EdgeLimit) begin
            @(negedge clk);
            if (cal_done === 1'b1) begin
                done_edge = edges;
            end else begin
                check(CodeIgnored, coarse_select === 32'd1 << CalibrationTap && fine_select === 32'd1,
                      $sformatf("coarse %h fine %h at code %h", coarse_select, fine_select, code));
                code = $random(seed);
            end
        end
    endtask

    // Check the selects one edge after each new code
    task automatic check_codes;
        logic [9:0] previous;
        logic [9:0] codes [4];
        codes[0] = 10'd0;
        codes[1] = 10'd1023;
        codes[2] = $random(seed);
        codes[3] = $random(seed);

        // Apply a first code so the selects are known
        @(negedge clk);
        code = 10'd512;
        @(negedge clk);
        previous = code;
        foreach (codes[index]) begin
            code = codes[index];
            #1;
            check(CodeRegistered, coarse_select === 32'd1 << previous[9:5]
                                  && fine_select === 32'd1 << previous[4:0],
                  $sformatf("selects moved before the edge: code %h", code));
            @(negedge clk);
            check(CodeRegistered, coarse_select === 32'd1 << code[9:5] && fine_select === 32'd1 << code[4:0],
                  $sformatf("code %h gave coarse %h fine %h", code, coarse_select, fine_select));
            previous = code;
        end
    endtask

    // Run one calibration and check its result
    task automatic calibrate(input int goal, input int eighths);
        int done_edge;
        reset_and_release(goal, eighths);
        wait_done(done_edge);
        check(DoneCycle, done_edge == DoneEdge,
              $sformatf("CAL_DONE rose on edge %0d, expected %0d", done_edge, DoneEdge));
        check(FinalTrim, trim === goal[4:0], $sformatf("final trim %0d", trim));
        check_codes();
        check(FinalTrim, trim === goal[4:0], $sformatf("trim %0d after code changes", trim));
    endtask

    // Check the outputs that RESET_N low sets
    task automatic check_reset_state(input string when);
        check(Restart, trim === 5'd16 && cal_done === 1'b0 && centre === 1'b0 && run === 1'b1
                       && bias_enable === 1'b0 && auto_zero === 1'b0 && latch === 1'b0
                       && coarse_select === 32'd1 << CalibrationTap && fine_select === 32'd1,
              $sformatf("%s: trim %0d cal_done %b centre %b run %b bias %b coarse %h fine %h", when,
                        trim, cal_done, centre, run, bias_enable, coarse_select, fine_select));
    endtask

    // Interrupt a calibration after some edges and run a new one
    task automatic restart(input int first_goal, input int stop_edge, input int goal);
        int done_edge;
        reset_and_release(first_goal, 4);
        while (edges < stop_edge) @(negedge clk);
        #(Period * 0.3) reset_n = 1'b0;
        #1 check_reset_state($sformatf("reset after edge %0d", stop_edge));
        #(Period * 0.4) check_reset_state("reset held");
        target = goal;
        #(Period * 1.6) reset_n = 1'b1;
        wait_done(done_edge);
        check(Restart, done_edge == DoneEdge,
              $sformatf("after a reset at edge %0d, CAL_DONE rose on edge %0d", stop_edge, done_edge));
        check(Restart, trim === goal[4:0],
              $sformatf("after a reset at edge %0d, final trim %0d", stop_edge, trim));
    endtask

    // Release RESET_N at a shift from a rising edge and find CAL_DONE's edge
    task automatic release_near_edge(input int goal, input real shift, input string where);
        realtime edge_time;
        realtime done_time;
        int done_edge;
        int window;
        phase_checking = 1'b0;
        @(negedge clk);
        reset_n = 1'b0;
        target = goal;
        repeat (2) @(posedge clk);
        edge_time = $realtime + Period;
        #(Period + shift) reset_n = 1'b1;
        window = 0;
        while (cal_done !== 1'b1 && window < EdgeLimit) begin
            @(negedge clk);
            window++;
        end
        done_time = $realtime - Period / 2;

        // Count the release edge as the first when RESET_N is high at it
        done_edge = int'((done_time - edge_time) / Period) + 1;
        if (where == "on")
            check(ReleaseEdge, done_edge == DoneEdge || done_edge == DoneEdge + 1,
                  $sformatf("released on an edge, CAL_DONE rose %0d edges from it, expected %0d or %0d",
                            done_edge, DoneEdge, DoneEdge + 1));
        else
            check(ReleaseEdge, done_edge == (shift < 0 ? DoneEdge : DoneEdge + 1),
                  $sformatf("released %s an edge, CAL_DONE rose %0d edges from it", where, done_edge));
        $display("logic bench: released %s an edge, CAL_DONE on edge %0d counted from it", where, done_edge);
        check(ReleaseEdge, trim === goal[4:0],
              $sformatf("released %s an edge, final trim %0d", where, trim));
    endtask

    initial begin
        group_names[FinalTrim] = "final trim";
        group_names[DoneCycle] = "CAL_DONE edge";
        group_names[CodeIgnored] = "CODE ignored in calibration";
        group_names[CodeRegistered] = "CODE registered after";
        group_names[OneHot] = "one-hot selects";
        group_names[Phases] = "sense phases";
        group_names[TrialHeld] = "trial held to latch";
        group_names[Restart] = "reset restarts";
        group_names[ReleaseEdge] = "release next to an edge";
        foreach (group_checks[index]) begin
            group_checks[index] = 0;
            group_failures[index] = 0;
        end

        // Calibrate to every target at three offsets
        $display("logic bench: calibrations to targets 0 to 31");
        phase_checking = 1'b1;
        for (int goal = 0; goal < 32; goal++) begin
            calibrate(goal, 1);
            calibrate(goal, 4);
            calibrate(goal, 7);
        end
        $display("logic bench: %0d checks, %0d failed so far", checks, failures);

        // Interrupt calibration in each phase and after it
        $display("logic bench: resets during calibration");
        restart(31, 8, 3);
        restart(0, 20, 27);
        restart(21, 45, 10);
        restart(10, 51, 21);
        restart(5, 64, 30);
        restart(30, 75, 1);
        restart(1, 90, 17);

        // Release RESET_N next to a rising edge
        $display("logic bench: releases next to an edge");
        release_near_edge(13, -0.001, "before");
        release_near_edge(26, 0.0, "on");
        release_near_edge(6, 0.001, "after");
        release_near_edge(19, -1.0, "before");
        release_near_edge(9, 1.0, "after");

        // Print the result of each group
        foreach (group_names[index])
            $display("logic bench: %-28s %6d checks, %0d failed", group_names[index],
                     group_checks[index], group_failures[index]);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
