// Asserts RST_N at several points of a running conversion stream and counts output bits left unknown.
`timescale 1ps / 1ps

module logic_reset;

    localparam int PERIOD = 100000;
    localparam int CYCLES = 60;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [5:0] high, low;
    logic [2:0] flash;
    logic [7:0] dout;
    logic       dvalid;

    adc_digital dut (
        .CLK (clk), .RST_N (rst_n),
        .D1H (high[0]), .D1L (low[0]), .D2H (high[1]), .D2L (low[1]), .D3H (high[2]), .D3L (low[2]),
        .D4H (high[3]), .D4L (low[3]), .D5H (high[4]), .D5L (low[4]), .D6H (high[5]), .D6L (low[5]),
        .F1 (flash[0]), .F2 (flash[1]), .F3 (flash[2]),
        .DOUT (dout), .DVALID (dvalid)
    );

    // CLOCK AND DECISIONS
    // The registers start unknown and the stream runs before the first reset, as after power-up.
    initial forever #(PERIOD / 2) clk = ~clk;

    int unsigned seed = 11;

    always @(clk) begin
        #1500;
        high  = $urandom(seed);
        low   = high | $urandom(seed);
        flash = $urandom(seed);
    end

    // RESET POINTS
    // The first comes after one clock edge, while every register is still unknown. Then mid-cycle,
    // 0.3 ns either side of a rising edge, just after a falling edge, a 1 ns pulse and a reset held
    // for three cycles.
    int reset_start [7] = '{75_000, 1_525_000, 10_000_300, 19_999_700, 30_050_200, 40_020_000, 48_500_000};
    int reset_width [7] = '{20_000, 20_000, 40_000, 10_000, 25_000, 1_000, 300_000};
    logic reset_seen = 1'b0;

    initial begin
        for (int r = 0; r < 7; r++) begin
            #(reset_start[r] - $time);
            rst_n = 1'b0;
            reset_seen = 1'b1;
            #(reset_width[r]);
            rst_n = 1'b1;
        end
    end

    // CHECK
    // Every output bit is sampled each nanosecond from the first reset on.
    logic [8:0] outputs, unknown = '0;
    int late_valid = 0;

    assign outputs = {dout, dvalid};

    initial begin
        #1;
        forever begin
            #1000;
            if (reset_seen)
                for (int b = 0; b < 9; b++)
                    if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) unknown[b] = 1'b1;
            if (!rst_n && dvalid !== 1'b0) late_valid++;
        end
    end

    initial begin
        #(CYCLES * PERIOD);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("valid_during_reset = %0d", late_valid);
        $finish;
    end

endmodule
