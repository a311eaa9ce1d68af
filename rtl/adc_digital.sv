// Aligns and corrects the pipeline decisions and registers DOUT and DVALID on the rising CLK edge.
module adc_digital (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       D1H, D1L,
    input  logic       D2H, D2L,
    input  logic       D3H, D3L,
    input  logic       D4H, D4L,
    input  logic       D5H, D5L,
    input  logic       D6H, D6L,
    input  logic       F1, F2, F3,
    output logic [7:0] DOUT,
    output logic       DVALID
);

    logic [5:0] high_aligned, low_aligned;
    logic [2:0] flash_aligned;
    logic [7:0] code;

    stage_align align (
        .clk           (CLK),
        .rst_n         (RST_N),
        .high          ({D6H, D5H, D4H, D3H, D2H, D1H}),
        .low           ({D6L, D5L, D4L, D3L, D2L, D1L}),
        .flash         ({F3, F2, F1}),
        .high_aligned  (high_aligned),
        .low_aligned   (low_aligned),
        .flash_aligned (flash_aligned)
    );

    error_correct correct (
        .high  (high_aligned),
        .low   (low_aligned),
        .flash (flash_aligned),
        .code  (code)
    );

    // PIPELINE FILL
    // The longest delay line holds three registers, so the fourth rising edge after reset
    // is the first whose code was captured entirely after reset.
    logic [2:0] fill;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            fill   <= '0;
            DOUT   <= '0;
            DVALID <= 1'b0;
        end else begin
            fill   <= {fill[1:0], 1'b1};
            DOUT   <= code;
            DVALID <= fill[2];
        end
    end

endmodule
