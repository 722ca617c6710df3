// Trim registers of the start-up testbench, one a lane, behind a single input and output vector.
`timescale 1ns / 1ps

// Verilator's vlnggen reorders ports, so d_cosim sees exactly one input and one output vector here,
// most significant bit first in the instance's node list.
module trim_reg_cosim #(
    parameter int LANES = 3
) (
    input  logic [9*LANES+2:0] pins_in,   // {clk, rst_n, fuse_valid, fuse words}, lane 0 on top
    output logic [8*LANES-1:0] pins_out   // {fuse_error, trim} of each lane, lane 0 on top
);

    // SHARED CONTROLS
    logic clk, rst_n, fuse_valid;

    assign {clk, rst_n, fuse_valid} = pins_in[9*LANES+2 -: 3];

    // ONE REGISTER A LANE
    // The test interface is held in functional mode, as on a part that has left production test.
    for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
        localparam int WORD_TOP   = 9*(LANES - lane) - 1;
        localparam int OUTPUT_TOP = 8*(LANES - lane) - 1;

        trim_reg u_trim_reg (
            .clk        (clk),
            .rst_n      (rst_n),
            .fuse_valid (fuse_valid),
            .fuse_word  (pins_in[WORD_TOP -: 9]),
            .tst_mode   (1'b0),
            .tst_we     (1'b0),
            .tst_code   (7'd0),
            .rb_sel     (1'b0),
            .trim       (pins_out[OUTPUT_TOP - 1 -: 7]),
            .fuse_error (pins_out[OUTPUT_TOP]),
            .rb_code    ()
        );
    end

endmodule
