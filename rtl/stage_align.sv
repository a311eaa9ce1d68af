// Delays the stage and flash decisions of one sample so that they meet in the flash's cycle.
module stage_align (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] high,           // DkH at bit k-1
    input  logic [5:0] low,            // DkL at bit k-1
    input  logic [2:0] flash,          // F3, F2, F1
    output logic [5:0] high_aligned,
    output logic [5:0] low_aligned,
    output logic [2:0] flash_aligned
);

    // D3, D5 and the flash change just after CLK rises, so they are captured on the falling edge.
    logic [1:0] stage3_catch, stage5_catch;
    logic [2:0] flash_catch;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage3_catch <= '0;
            stage5_catch <= '0;
            flash_catch  <= '0;
        end else begin
            stage3_catch <= {high[2], low[2]};
            stage5_catch <= {high[4], low[4]};
            flash_catch  <= flash;
        end
    end

    // RISING-EDGE DELAY LINES
    logic [5:0] stage1_line, stage2_line;
    logic [3:0] stage3_line, stage4_line;
    logic [1:0] stage5_line, stage6_line;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage1_line <= '0;
            stage2_line <= '0;
            stage3_line <= '0;
            stage4_line <= '0;
            stage5_line <= '0;
            stage6_line <= '0;
        end else begin
            stage1_line <= {stage1_line[3:0], high[0], low[0]};
            stage2_line <= {stage2_line[3:0], high[1], low[1]};
            stage3_line <= {stage3_line[1:0], stage3_catch};
            stage4_line <= {stage4_line[1:0], high[3], low[3]};
            stage5_line <= stage5_catch;
            stage6_line <= {high[5], low[5]};
        end
    end

    // The flash reaches the output register half a cycle after its capture.
    assign {high_aligned[0], low_aligned[0]} = stage1_line[5:4];
    assign {high_aligned[1], low_aligned[1]} = stage2_line[5:4];
    assign {high_aligned[2], low_aligned[2]} = stage3_line[3:2];
    assign {high_aligned[3], low_aligned[3]} = stage4_line[3:2];
    assign {high_aligned[4], low_aligned[4]} = stage5_line;
    assign {high_aligned[5], low_aligned[5]} = stage6_line;
    assign flash_aligned = flash_catch;

endmodule
