// Control logic bench

`timescale 1ns / 1ps

module logic_bench;

    localparam real Period = 1000.0;
    localparam int DoneEdge = 76;       // 2 synchroniser + 14 wait + 5 steps of 12
    localparam int EdgeLimit = 200;     // edges to wait for CAL_DONE before a miss
    localparam int CalibrationTap = 16;
    localparam int Groups = 17;
    localparam int FrameZero = 8;       // frame edge of the first auto-zero
    localparam int FrameDecision = 20;  // frame edge of the first decision
    localparam int StepCycles = 12;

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
    localparam int BackgroundPhases = 9;
    localparam int AppliedHeld = 10;
    localparam int BiasInStep = 11;
    localparam int CodeAfterFrame = 12;
    localparam int FrameProgress = 13;
    localparam int BackgroundResult = 14;
    localparam int BackgroundReset = 15;
    localparam int IdleInStartup = 16;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic [9:0]  code = '0;
    logic        comparator_out;
    logic        idle = 1'b0;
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

    // Model of the background search, counted in frame edges
    bit background_checking = 1'b0;
    bit model_on = 1'b0;
    bit model_finished = 1'b0;
    bit idle_seen = 1'b0;
    bit idle_before = 1'b0;
    bit in_step;
    bit completed_now;
    int frame_edge = 0;
    int model_bit = 4;
    int searches_seen = 0;      // centring leg on inside a frame: the logic finished a search
    logic centre_before;
    logic [4:0] model_trial;
    logic [4:0] model_applied;
    logic [4:0] applied_seen;
    bit applied_known = 1'b0;
    logic [9:0] code_seen;

    tintap_ctrl dut (
        .clk(clk), .reset_n(reset_n), .code(code), .comparator_out(comparator_out),
        .idle(idle), .coarse_select(coarse_select), .fine_select(fine_select), .trim(trim),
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

    // Give the phase outputs expected after a frame edge; 0 is outside a step
    // Order: run, auto_zero, latch, bias_enable, centre, cal_done.
    function automatic logic [5:0] background_phase(input int number);
        if (number == 0) return 6'b100011;
        if (number < FrameZero) return 6'b100101;
        if (number < FrameZero + 2) return 6'b110101;
        if (number < FrameZero + 10) return 6'b000101;
        return 6'b001101;
    endfunction

    // Count edges since the release
    always @(negedge reset_n) begin
        edges = 0;
        searches_seen = 0;
        applied_known = 1'b0;
    end

    // Advance the background model on each rising edge
    always @(posedge clk) begin
        completed_now = 1'b0;
        idle_before = idle_seen;
        if (reset_n !== 1'b1 || cal_done !== 1'b1) begin
            model_on = 1'b0;
            idle_seen = 1'b0;
        end else begin
            if (!model_on) begin
                model_on = 1'b1;
                model_applied = trim;
                model_trial = 5'd16;
                model_bit = 4;
                frame_edge = 0;
                model_finished = 1'b0;
            end
            idle_seen = idle === 1'b1;
            code_seen = code;
            if (!idle_seen) begin
                frame_edge = 0;
                model_finished = 1'b0;
            end else if (!model_finished) begin
                frame_edge++;
                if (frame_edge == FrameDecision) begin
                    if (!(int'(model_trial) * 8 < target * 8 + offset_eighths))
                        model_trial[model_bit] = 1'b0;
                    if (model_bit == 0) begin
                        model_applied = model_trial;
                        model_trial = 5'd16;
                        model_bit = 4;
                        model_finished = 1'b1;
                        completed_now = 1'b1;
                    end else begin
                        model_bit--;
                        model_trial[model_bit] = 1'b1;
                        frame_edge = FrameZero;
                    end
                end
            end
        end
        in_step = model_on && idle_seen && !model_finished;
        centre_before = centre;

        // Check the outputs against the model after the edge
        #1;
        if (model_on && idle_seen && centre_before === 1'b0 && centre === 1'b1) searches_seen++;
        if (background_checking && model_on) begin
            check(BackgroundPhases,
                  {run, auto_zero, latch, bias_enable, centre, cal_done}
                  === background_phase(in_step ? frame_edge : 0)
                  && trim === (in_step ? model_trial : model_applied),
                  $sformatf("frame edge %0d: run, auto_zero, latch, bias_enable, centre, cal_done %b, expected %b; trim %0d, expected %0d",
                            in_step ? frame_edge : 0,
                            {run, auto_zero, latch, bias_enable, centre, cal_done},
                            background_phase(in_step ? frame_edge : 0),
                            trim, in_step ? model_trial : model_applied));
            check(BiasInStep, bias_enable === in_step,
                  $sformatf("bias_enable %b at frame edge %0d, IDLE %b", bias_enable, frame_edge, idle_seen));
            if (idle_seen)
                check(CodeIgnored, coarse_select === 32'd1 << CalibrationTap && fine_select === 32'd1,
                      $sformatf("coarse %h fine %h in a frame", coarse_select, fine_select));
            if (idle_before && !idle_seen)
                check(CodeAfterFrame, coarse_select === 32'd1 << code_seen[9:5]
                                      && fine_select === 32'd1 << code_seen[4:0],
                      $sformatf("code %h gave coarse %h fine %h on the edge after IDLE fell",
                                code_seen, coarse_select, fine_select));

            // Check that the applied trim moves only when a search ends
            if (centre === 1'b1) begin
                if (applied_known)
                    check(AppliedHeld, trim === applied_seen || completed_now,
                          $sformatf("applied trim moved from %0d to %0d outside a finished search",
                                    applied_seen, trim));
                applied_seen = trim;
                applied_known = 1'b1;
            end
        end
    end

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


    // Hold IDLE high for length rising edges and low for gap, changing CODE in the frame
    task automatic frame(input int length, input int gap);
        @(negedge clk);
        idle = 1'b1;
        repeat (length) begin
            @(negedge clk);
            code = $random(seed);
        end
        idle = 1'b0;
        repeat (gap - 1) @(negedge clk);
    endtask

    // Calibrate at start-up without the code checks
    task automatic calibrate_quietly(input int goal, input int eighths);
        int done_edge;
        idle = 1'b0;
        reset_and_release(goal, eighths);
        wait_done(done_edge);
        repeat (2) @(negedge clk);
    endtask

    // Give the decisions that a frame of length edges makes
    function automatic int frame_decisions(input int length);
        if (length < FrameDecision) return 0;
        return 1 + (length - FrameDecision) / StepCycles;
    endfunction

    // Alternate frames of one length with frames of 20 until a search ends
    task automatic frames_of_length(input int length);
        int start_goal;
        int goal;
        int decisions = 0;
        int expected_frames = 0;
        int frames_run = 0;
        int gap;
        start_goal = (length * 7) % 32;
        goal = (start_goal + 11 + length) % 32;
        gap = 1 + length % 4;
        calibrate_quietly(start_goal, 1 + length % 7);
        target = goal;

        // Count the frames that the search needs
        while (decisions < 5) begin
            decisions += frame_decisions(expected_frames % 2 == 0 ? length : FrameDecision);
            expected_frames++;
        end

        while (searches_seen == 0 && frames_run < 12) begin
            frame(frames_run % 2 == 0 ? length : FrameDecision, gap);
            frames_run++;
        end
        repeat (2) @(negedge clk);
        check(FrameProgress, searches_seen == 1 && frames_run == expected_frames,
              $sformatf("frames of %0d: search ended after %0d frames, expected %0d",
                        length, frames_run, expected_frames));
        check(BackgroundResult, trim === goal[4:0] && centre === 1'b1,
              $sformatf("frames of %0d: applied trim %0d, target %0d", length, trim, goal));
    endtask

    // Follow a target that moves between searches
    task automatic follow_targets(input int length);
        int goals [6] = '{22, 3, 31, 0, 16, 15};
        calibrate_quietly(9, 4);
        foreach (goals[index]) begin
            target = goals[index];
            offset_eighths = 1 + (index * 3) % 7;
            searches_seen = 0;
            for (int count = 0; count < 12 && searches_seen == 0; count++) frame(length, 1 + index);
            repeat (2) @(negedge clk);
            check(BackgroundResult, trim === goals[index][4:0] && centre === 1'b1,
                  $sformatf("search %0d in frames of %0d: applied trim %0d, target %0d",
                            index, length, trim, goals[index]));
        end
    endtask

    // Reset in a frame after some frame edges, then calibrate and search again
    task automatic reset_in_background(input int stop_edge, input int goal);
        int done_edge;
        calibrate_quietly(12, 4);
        target = 27;
        frame(FrameDecision, 2);
        frame(FrameDecision, 2);
        @(negedge clk);
        idle = 1'b1;
        repeat (stop_edge - 1) @(negedge clk);
        #(Period * 0.3) reset_n = 1'b0;
        #1 check_reset_state($sformatf("reset at frame edge %0d", stop_edge));
        check(BackgroundReset, trim === 5'd16 && bias_enable === 1'b0 && cal_done === 1'b0,
              $sformatf("reset at frame edge %0d: trim %0d bias %b", stop_edge, trim, bias_enable));
        #(Period * 0.4) idle = 1'b0;
        target = goal;
        #(Period * 1.6) reset_n = 1'b1;
        wait_done(done_edge);
        check(BackgroundReset, done_edge == DoneEdge && trim === goal[4:0],
              $sformatf("after a reset at frame edge %0d, CAL_DONE on edge %0d, trim %0d",
                        stop_edge, done_edge, trim));
        target = (goal + 9) % 32;
        searches_seen = 0;
        frame(5 * StepCycles + FrameZero, 2);
        check(BackgroundReset, searches_seen == 1 && trim === target[4:0],
              $sformatf("after a reset at frame edge %0d, search gave %0d, target %0d",
                        stop_edge, trim, target));
    endtask

    // Toggle IDLE at random through a start-up calibration
    task automatic idle_in_startup(input int goal);
        int done_edge = 0;
        phase_checking = 1'b1;
        reset_and_release(goal, 4);
        while (done_edge == 0 && edges < EdgeLimit) begin
            @(negedge clk);
            if (cal_done === 1'b1) done_edge = edges;
            idle = edges < DoneEdge - 1 ? $random(seed) : 1'b0;
        end
        check(IdleInStartup, done_edge == DoneEdge && trim === goal[4:0],
              $sformatf("IDLE random in start-up: CAL_DONE on edge %0d, trim %0d, target %0d",
                        done_edge, trim, goal));
        repeat (3) @(negedge clk);
        phase_checking = 1'b0;
    endtask

    // Open a frame before CAL_DONE rises and keep it for a whole search
    task automatic frame_at_done(input int goal);
        int done_edge = 0;
        reset_and_release(16, 4);
        while (edges < DoneEdge - 1) @(negedge clk);
        target = goal;
        idle = 1'b1;
        repeat (5 * StepCycles + FrameZero + 4) @(negedge clk);
        idle = 1'b0;
        repeat (2) @(negedge clk);
        check(IdleInStartup, searches_seen == 1 && trim === goal[4:0],
              $sformatf("frame open at CAL_DONE: %0d searches, trim %0d, target %0d",
                        searches_seen, trim, goal));
    endtask

    int reset_edges [6] = '{1, 5, 9, 14, 19, 20};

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
        group_names[BackgroundPhases] = "background phases and trim";
        group_names[AppliedHeld] = "applied trim held";
        group_names[BiasInStep] = "bias only in a step";
        group_names[CodeAfterFrame] = "CODE on the edge after IDLE";
        group_names[FrameProgress] = "frame progress";
        group_names[BackgroundResult] = "background result";
        group_names[BackgroundReset] = "reset in a frame";
        group_names[IdleInStartup] = "IDLE during start-up";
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

        // Run background searches in frames of 1 to 40 cycles
        $display("logic bench: background frames of 1 to 40 cycles");
        background_checking = 1'b1;
        for (int length = 1; length <= 40; length++) frames_of_length(length);
        $display("logic bench: %0d checks, %0d failed so far", checks, failures);

        // Follow moving targets in long and short frames
        $display("logic bench: background searches after moving targets");
        follow_targets(5 * StepCycles + FrameZero);
        follow_targets(FrameDecision);
        follow_targets(33);

        // Reset in each phase of a frame
        $display("logic bench: resets during background searches");
        foreach (reset_edges[index]) reset_in_background(reset_edges[index], (index * 5 + 2) % 32);

        // Toggle IDLE during start-up and open a frame at CAL_DONE
        $display("logic bench: IDLE during start-up");
        background_checking = 1'b0;
        idle_in_startup(5);
        idle_in_startup(26);
        background_checking = 1'b1;
        frame_at_done(29);
        frame_at_done(2);

        // Print the result of each group
        foreach (group_names[index])
            $display("logic bench: %-28s %6d checks, %0d failed", group_names[index],
                     group_checks[index], group_failures[index]);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
