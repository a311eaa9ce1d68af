// Checks adc_digital's DOUT and DVALID every cycle against the model's codes for its decision vectors.
`timescale 1ps / 1ps

module logic_bench;

    localparam int  PERIOD     = 100000;
    localparam int  FIRST_EDGE = 200000;
    localparam int  LATENCY    = 4;
    localparam int  MAXIMUM    = 8192;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] high = '0, low = '0;   // DkH and DkL at bit k-1
    logic [2:0] flash = '0;            // F3 F2 F1
    logic [7:0] dout;
    logic       dvalid;

    adc_digital dut (
        .CLK (clk), .RST_N (rst_n),
        .D1H (high[0]), .D1L (low[0]), .D2H (high[1]), .D2L (low[1]), .D3H (high[2]), .D3L (low[2]),
        .D4H (high[3]), .D4L (low[3]), .D5H (high[4]), .D5L (low[4]), .D6H (high[5]), .D6L (low[5]),
        .F1 (flash[0]), .F2 (flash[1]), .F3 (flash[2]),
        .DOUT (dout), .DVALID (dvalid)
    );

    // VECTORS
    int count;
    int bits [MAXIMUM][15];
    int arrival [MAXIMUM][7];
    int code [MAXIMUM];

    initial begin
        int file, status, value;
        string header;
        file = $fopen("vectors.txt", "r");
        if (file == 0) begin
            $display("logic_bench: cannot open vectors.txt");
            $fatal(1);
        end
        status = $fgets(header, file);
        status = $fscanf(file, "%d\n", count);
        if (status != 1 || count < 1 || count > MAXIMUM) begin
            $display("logic_bench: bad vector count");
            $fatal(1);
        end
        for (int n = 0; n < count; n++) begin
            for (int b = 0; b < 15; b++) begin
                status = $fscanf(file, "%d", value);
                bits[n][b] = value;
            end
            for (int g = 0; g < 7; g++) begin
                status = $fscanf(file, "%d", value);
                arrival[n][g] = value;
            end
            status = $fscanf(file, "%d", value);
            code[n] = value;
            if (status != 1) begin
                $display("logic_bench: vector %0d is cut short", n);
                $fatal(1);
            end
        end
        $fclose(file);
    end

    // CLOCK AND RESET
    // Sample n is taken on rising edge n, and the reset is released between edges 0 and 1.
    initial begin
        #(FIRST_EDGE - PERIOD / 2);
        forever #(PERIOD / 2) clk = ~clk;
    end

    initial #(FIRST_EDGE + PERIOD / 4) rst_n = 1'b1;

    // DECISIONS
    // Group g of sample n changes `arrival` ps after the edge g half periods past rising edge n.
    for (genvar g = 0; g < 7; g++) begin : group
        initial begin
            #1;
            for (int n = 0; n < count; n++) begin
                #(FIRST_EDGE + n * PERIOD + g * PERIOD / 2 + arrival[n][g] - $time);
                if (g < 6) begin
                    high[g] = bits[n][2 * g][0];
                    low[g]  = bits[n][2 * g + 1][0];
                end else begin
                    flash = {bits[n][14][0], bits[n][13][0], bits[n][12][0]};
                end
            end
        end
    end

    // CHECK
    int checked = 0, failures = 0, edge_count = 0;

    always @(posedge clk) begin
        edge_count++;
        #1000;
        if (edge_count >= 2) begin
            int edge_index, sample;
            edge_index = edge_count - 1;
            sample = edge_index - LATENCY;
            if (^{dout, dvalid} === 1'bx) begin
                failures++;
                $display("FAIL edge %0d: unknown output DOUT=%b DVALID=%b", edge_index, dout, dvalid);
            end else if (dvalid !== (edge_index >= LATENCY)) begin
                failures++;
                $display("FAIL edge %0d: DVALID=%b", edge_index, dvalid);
            end else if (sample >= 0 && sample < count) begin
                checked++;
                if (dout !== code[sample][7:0]) begin
                    failures++;
                    $display("FAIL vector %0d: DOUT=%0d, expected %0d; decisions %0d%0d %0d%0d %0d%0d %0d%0d %0d%0d %0d%0d flash %0d%0d%0d",
                             sample, dout, code[sample],
                             bits[sample][0], bits[sample][1], bits[sample][2], bits[sample][3],
                             bits[sample][4], bits[sample][5], bits[sample][6], bits[sample][7],
                             bits[sample][8], bits[sample][9], bits[sample][10], bits[sample][11],
                             bits[sample][12], bits[sample][13], bits[sample][14]);
                end
            end
            if (sample == count) begin
                $display("vectors = %0d", checked);
                $display("failures = %0d", failures);
                $finish;
            end
        end
    end

endmodule
