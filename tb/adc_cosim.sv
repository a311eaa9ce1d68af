// Wraps adc_digital for ngspice's d_cosim and logs every conversion to codes.txt.
`timescale 1ps / 1ps

module adc_cosim (
    input  logic [16:0] digital_in,    // CLK RST_N D1H D1L .. D6H D6L F1 F2 F3, first node at bit 16
    output logic [8:0]  digital_out    // DOUT7 .. DOUT0 DVALID
);

    logic [7:0] dout;
    logic       dvalid;

    // CLOCK AND RESET
    // The input bridges report the band between 0.3 and 0.7 of VDD as unknown, and a
    // 0 to x to 1 edge would clock every register twice. CLK and RST_N therefore change
    // only on a known level, like a gate with hysteresis. The decisions pass unchanged,
    // so one caught in its band shows as an unknown code.
    logic clk = 1'b0;
    logic rst_n = 1'b0;

    always @(digital_in[16])
        if (digital_in[16] === 1'b0 || digital_in[16] === 1'b1)
            clk = digital_in[16];

    always @(digital_in[15])
        if (digital_in[15] === 1'b0 || digital_in[15] === 1'b1)
            rst_n = digital_in[15];

    adc_digital logic_core (
        .CLK    (clk),
        .RST_N  (rst_n),
        .D1H    (digital_in[14]), .D1L (digital_in[13]),
        .D2H    (digital_in[12]), .D2L (digital_in[11]),
        .D3H    (digital_in[10]), .D3L (digital_in[9]),
        .D4H    (digital_in[8]),  .D4L (digital_in[7]),
        .D5H    (digital_in[6]),  .D5L (digital_in[5]),
        .D6H    (digital_in[4]),  .D6L (digital_in[3]),
        .F1     (digital_in[2]),  .F2  (digital_in[1]), .F3 (digital_in[0]),
        .DOUT   (dout),
        .DVALID (dvalid)
    );

    assign digital_out = {dout, dvalid};

    // CODE RECORD
    integer record;
    realtime edge_time;

    initial begin
        record = $fopen("codes.txt", "w");
        if (record == 0) begin
            $display("adc_cosim: cannot open codes.txt");
            $finish;
        end
    end

    // The line is written 1 ps after the edge to show the register's new value. The file is
    // flushed on every line because ngspice may end the Verilog run without closing it.
    always @(posedge clk) begin
        edge_time = $realtime;
        #1;
        $fwrite(record, "%.3f %b %0d\n", edge_time / 1000.0, dvalid, dout);
        $fflush(record);
    end

endmodule
