// Tintap control logic

`timescale 1ns / 1ps

module tintap_ctrl (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [9:0]  code,
    input  logic        comparator_out,
    input  logic        idle,
    output logic [31:0] coarse_select,
    output logic [31:0] fine_select,
    output logic [4:0]  trim,
    output logic        centre,
    output logic        run,
    output logic        bias_enable,
    output logic        auto_zero,
    output logic        latch,
    output logic        cal_done
);

    localparam int WaitCycles  = 14;
    localparam int FrameWait   = 8;     // frame edge of the first auto-zero, chosen by the background bench
    localparam int StepCycles  = 12;
    localparam int ZeroCycles  = 2;
    localparam int SenseCycles = 8;
    localparam logic [4:0] CalibrationTap = 5'd16;
    localparam logic [4:0] FirstTrial = 5'b10000;

    // Finished: a background search has ended and IDLE is still high
    typedef enum logic [1:0] {Waiting, Stepping, Done, Finished} state_t;

    logic [1:0]  sync;
    logic        released;
    state_t      state;
    logic [3:0]  count;
    logic [2:0]  bit_index;
    logic [4:0]  search;
    logic [4:0]  applied;
    logic [4:0]  decided;
    logic [3:0]  wait_last;
    logic        running;

    // Synchronise reset release
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    assign released = sync[1];

    // Run the search at start-up, and after it only inside an idle frame
    assign running = !cal_done || idle;
    assign wait_last = cal_done ? 4'(FrameWait - 1) : 4'(WaitCycles - 1);

    // Keep the trial bit only while the sink is below the source
    always_comb begin
        decided = search;
        if (!comparator_out) decided[bit_index] = 1'b0;
    end

    // Sequence the start-up and background searches
    // search is the shadow register; trim is what the sink carries
    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            state     <= Waiting;
            count     <= '0;
            bit_index <= 3'd4;
            search    <= FirstTrial;
            applied   <= FirstTrial;
            trim      <= FirstTrial;
        end else begin
            case (state)
                Waiting: begin
                    if (!running) begin
                        state <= Done;
                        count <= '0;
                        trim  <= applied;
                    end else if (count == wait_last) begin
                        state <= Stepping;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                Stepping: begin
                    if (!running) begin
                        // Drop the step; the next frame repeats it
                        state <= Done;
                        count <= '0;
                        trim  <= applied;
                    end else if (count == StepCycles - 1) begin
                        count <= '0;
                        if (bit_index == 3'd0) begin
                            // Apply the finished search on one edge
                            if (cal_done) state <= Finished;
                            else          state <= Done;
                            applied   <= decided;
                            trim      <= decided;
                            search    <= FirstTrial;
                            bit_index <= 3'd4;
                        end else begin
                            bit_index <= bit_index - 1'b1;
                            search    <= decided | (5'd1 << (bit_index - 1'b1));
                            trim      <= decided | (5'd1 << (bit_index - 1'b1));
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                Done: begin
                    // Start a frame with the shadow trial on the sink
                    if (idle) begin
                        state <= Waiting;
                        count <= 4'd1;
                        trim  <= search;
                    end
                end

                default: begin
                    if (!idle) state <= Done;
                end
            endcase
        end
    end

    // Drive the sense phases
    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            run         <= 1'b1;
            auto_zero   <= 1'b0;
            latch       <= 1'b0;
            bias_enable <= 1'b0;
            centre      <= 1'b0;
            cal_done    <= 1'b0;
        end else begin
            bias_enable <= 1'b1;
            run         <= 1'b1;
            auto_zero   <= 1'b0;
            latch       <= 1'b0;

            // Use next-cycle phase so the outputs change on the step's own edge
            case (state)
                Waiting: begin
                    if (!running) begin
                        bias_enable <= 1'b0;
                        centre      <= 1'b1;
                    end else if (count == wait_last) begin
                        auto_zero <= 1'b1;
                    end
                end

                Stepping: begin
                    if (!running) begin
                        bias_enable <= 1'b0;
                        centre      <= 1'b1;
                    end else if (count == StepCycles - 1) begin
                        if (bit_index == 3'd0) begin
                            bias_enable <= 1'b0;
                            centre      <= 1'b1;
                            cal_done    <= 1'b1;
                        end else begin
                            auto_zero <= 1'b1;
                        end
                    end else if (count < ZeroCycles - 1) begin
                        auto_zero <= 1'b1;
                    end else if (count < ZeroCycles + SenseCycles - 1) begin
                        run <= 1'b0;
                    end else begin
                        run   <= 1'b0;
                        latch <= 1'b1;
                    end
                end

                Done: begin
                    // Take the centring leg off while a trial code is applied
                    if (idle) begin
                        centre <= 1'b0;
                    end else begin
                        bias_enable <= 1'b0;
                    end
                end

                default: begin
                    bias_enable <= 1'b0;
                end
            endcase
        end
    end

    // Register the code as one-hot selects
    // Hold the calibration taps during start-up and idle frames
    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            coarse_select <= 32'd1 << CalibrationTap;
            fine_select   <= 32'd1;
        end else begin
            coarse_select <= 32'd1 << (cal_done && !idle ? code[9:5] : CalibrationTap);
            fine_select   <= 32'd1 << (cal_done && !idle ? code[4:0] : 5'd0);
        end
    end

endmodule
