// Fuse-backed trim code for the offset DAC, with a tester write and readback mode.
`timescale 1ns / 1ps

module trim_reg (
    input  logic       clk,         // 100 MHz core clock
    input  logic       rst_n,       // asynchronous assert, released through two flops
    input  logic       fuse_valid,  // asynchronous, a level held high for at least three periods
    input  logic [8:0] fuse_word,   // {parity, programmed, code}, stable while fuse_valid is high outside test mode
    input  logic       tst_mode,    // asynchronous
    input  logic       tst_we,      // asynchronous, written on its rise in test mode, high for at least three periods
    input  logic [6:0] tst_code,    // must be stable while tst_we is high
    input  logic       rb_sel,      // static while rb_code is read
    output logic [6:0] trim,        // two's complement code to TRIM6..TRIM0
    output logic       fuse_error,  // trim holds 0 because the fuse word failed its check
    output logic [8:0] rb_code      // {0, fuse_error, trim}, or fuse_word as it stands with rb_sel high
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

    // FUSE CHECK
    // A blown fuse reads 1, and the nine fuses of a programmed part hold even parity. A virgin
    // word then fails on its programmed fuse, and a word that reads all blown (an open sense line)
    // or has a single fuse that did not blow fails on parity.
    logic fuse_good;

    assign fuse_good = fuse_word[7] && !(^fuse_word);

    // ACTIVE CODE
    // The fuse word is taken once after reset and again each time test mode ends, so codes blown
    // under test reach the DAC without a reset. Until fuse_valid is high the code is 0.
    // Entering test mode keeps the code until the first write. A write takes tst_code once, on the
    // synchronised rise of tst_we, because the tester may move tst_code as soon as tst_we falls
    // while the synchroniser still holds it high.
    logic fuse_loaded;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            trim        <= 7'd0;
            fuse_error  <= 1'b0;
            fuse_loaded <= 1'b0;
        end else if (tst_mode_sync) begin
            fuse_loaded <= 1'b0;
            if (tst_we_sync && !tst_we_seen) begin
                trim       <= tst_code;
                fuse_error <= 1'b0;
            end
        end else if (!fuse_loaded) begin
            if (fuse_valid_sync) begin
                trim        <= fuse_good ? fuse_word[6:0] : 7'd0;
                fuse_error  <= !fuse_good;
                fuse_loaded <= 1'b1;
            end else begin
                trim       <= 7'd0;
                fuse_error <= 1'b0;
            end
        end

    // READBACK
    assign rb_code = rb_sel ? fuse_word : {1'b0, fuse_error, trim};

endmodule
