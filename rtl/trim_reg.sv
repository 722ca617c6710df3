// Fuse-backed trim code for the offset DAC, with a tester write and readback mode.
`timescale 1ns / 1ps

module trim_reg (
    input  logic       clk,         // 100 MHz core clock
    input  logic       rst_n,       // asynchronous assert, released through two flops
    input  logic       fuse_valid,  // asynchronous, a level held high for at least three periods
    input  logic [6:0] fuse_word,   // must be stable while fuse_valid is high
    input  logic       tst_mode,    // asynchronous
    input  logic       tst_we,      // asynchronous, written on its rise in test mode, high for at least three periods
    input  logic [6:0] tst_code,    // must be stable while tst_we is high
    input  logic       rb_sel,      // static while rb_code is read
    output logic [6:0] trim,        // two's complement code to TRIM6..TRIM0
    output logic [6:0] rb_code
);

    // RESET RELEASE
    logic [1:0] reset_chain;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_chain <= 2'b00;
        else        reset_chain <= {reset_chain[0], 1'b1};

    assign reset_n = reset_chain[1];

    // SYNCHRONISERS
    logic [1:0] fuse_valid_meta, tst_mode_meta, tst_we_meta;
    logic       fuse_valid_sync, tst_mode_sync, tst_we_sync;
    logic       tst_we_seen;                 // tst_we_sync one edge later

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            fuse_valid_meta <= 2'b00;
            tst_mode_meta   <= 2'b00;
            tst_we_meta     <= 2'b00;
            tst_we_seen     <= 1'b0;
        end else begin
            fuse_valid_meta <= {fuse_valid_meta[0], fuse_valid};
            tst_mode_meta   <= {tst_mode_meta[0], tst_mode};
            tst_we_meta     <= {tst_we_meta[0], tst_we};
            tst_we_seen     <= tst_we_meta[1];
        end

    assign fuse_valid_sync = fuse_valid_meta[1];
    assign tst_mode_sync   = tst_mode_meta[1];
    assign tst_we_sync     = tst_we_meta[1];

    // FUSE CODE
    // Loaded while fuse_valid is high and nothing has been loaded since reset, so a warm reset
    // with fuse_valid held high loads it again.
    logic [6:0] fuse_code;
    logic       fuse_loaded;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            fuse_code   <= 7'd0;
            fuse_loaded <= 1'b0;
        end else if (fuse_valid_sync && !fuse_loaded) begin
            fuse_code   <= fuse_word;
            fuse_loaded <= 1'b1;
        end

    // ACTIVE CODE
    // Entering test mode keeps the code until the first write, and leaving it restores the fuse code.
    // A write takes tst_code once, on the synchronised rise of tst_we, because the tester may move
    // tst_code as soon as tst_we falls while the synchroniser still holds it high.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)          trim <= 7'd0;
        else if (tst_mode_sync) begin
            if (tst_we_sync && !tst_we_seen) trim <= tst_code;
        end else               trim <= fuse_code;

    // READBACK
    assign rb_code = rb_sel ? fuse_code : trim;

endmodule
