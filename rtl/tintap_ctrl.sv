// Tintap control logic

`timescale 1ns / 1ps

module tintap_ctrl (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [9:0]  code,
    input  logic        comparator_out,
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
    localparam int StepCycles  = 12;
    localparam int ZeroCycles  = 2;
    localparam int SenseCycles = 8;
    localparam logic [4:0] CalibrationTap = 5'd16;

    typedef enum logic [1:0] {Waiting, Stepping, Done} state_t;

    logic [1:0]  sync;
    logic        released;
    state_t      state;
    logic [3:0]  count;
    logic [2:0]  bit_index;

    // Synchronise reset release
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    assign released = sync[1];

    // Sequence the calibration
    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            state     <= Waiting;
            count     <= '0;
            bit_index <= 3'd4;
            trim      <= 5'b10000;
        end else begin
            case (state)
                Waiting: begin
                    if (count == WaitCycles - 1) begin
                        state <= Stepping;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                Stepping: begin
                    if (count == StepCycles - 1) begin
                        count <= '0;

                        // Keep the trial bit only while the sink is below the source
                        if (!comparator_out) trim[bit_index] <= 1'b0;

                        if (bit_index == 3'd0) begin
                            state <= Done;
                        end else begin
                            bit_index <= bit_index - 1'b1;
                            trim[bit_index - 1'b1] <= 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: ;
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
                    if (count == WaitCycles - 1) begin
                        auto_zero <= 1'b1;
                    end
                end

                Stepping: begin
                    if (count == StepCycles - 1) begin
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

                default: begin
                    bias_enable <= 1'b0;
                end
            endcase
        end
    end

    // Register the code as one-hot selects
    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            coarse_select <= 32'd1 << CalibrationTap;
            fine_select   <= 32'd1;
        end else begin
            coarse_select <= 32'd1 << (cal_done ? code[9:5] : CalibrationTap);
            fine_select   <= 32'd1 << (cal_done ? code[4:0] : 5'd0);
        end
    end

endmodule
