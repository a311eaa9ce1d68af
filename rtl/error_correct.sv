// Adds the overlapping 1.5-bit stage codes and the flash code into the 8-bit offset-binary output.
module error_correct (
    input  logic [5:0] high,           // DkH at bit k-1
    input  logic [5:0] low,            // DkL at bit k-1
    input  logic [2:0] flash,          // F3, F2, F1
    output logic [7:0] code
);

    // Stage k adds DkH + DkL at weight 2^(7-k) and the flash adds its count of ones,
    // so the sum spans 0 to 255 and cannot overflow.
    logic [6:0][7:0] partial;

    assign partial[0] = {7'd0, flash[0]} + {7'd0, flash[1]} + {7'd0, flash[2]};

    for (genvar stage = 0; stage < 6; stage++) begin : overlap
        assign partial[stage + 1] = partial[stage] + (({7'd0, high[stage]} + {7'd0, low[stage]}) << (6 - stage));
    end

    assign code = partial[6];

endmodule
