// Reset test of trim_reg from random and unknown starting states.
`timescale 1ns / 1ps

module trim_reg_reset_tb;

    localparam real PERIOD        = 10.0;   // 100 MHz
    localparam int  WATCHED_EDGES = 8;      // after the release
    localparam int  REPORTED      = 40;     // failures printed in full

    // STARTS
    // The unknown start comes first, so a flop missing from the deposits below still starts
    // from X once.
    localparam int STARTS = 10;
    string start_names [STARTS] = '{"unknown", "alder", "birch", "cedar", "damson", "elder",
                                    "hawthorn", "juniper", "larch", "rowan"};
    int    start_seeds [STARTS] = '{1009, 2003, 3001, 4001, 5003, 6007, 7001, 8009, 9001, 9973};

    logic       clk = 1'b0;
    logic       rst_n, fuse_valid, tst_mode, tst_we, rb_sel;
    logic [8:0] fuse_word;
    logic [6:0] tst_code;
    wire  [6:0] trim;
    wire        fuse_error;
    wire  [8:0] rb_code;

    trim_reg dut (
        .clk(clk), .rst_n(rst_n),
        .fuse_valid(fuse_valid), .fuse_word(fuse_word),
        .tst_mode(tst_mode), .tst_we(tst_we), .tst_code(tst_code),
        .rb_sel(rb_sel), .trim(trim), .fuse_error(fuse_error), .rb_code(rb_code)
    );

    initial begin
        #(PERIOD);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // COUNTS
    int failures = 0;
    int samples  = 0;
    int unknown_outputs = 0;
    logic [8:0] trim_unknown, flag_unknown, read_unknown;    // bits seen X or Z in this start

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL at %.2f ns: %s", $realtime, message);
    endtask

    // Outputs narrower than 9 bits are read with their upper bits 0.
    task automatic sample(input string start, input string when, input string name,
                          input logic [8:0] seen, input logic [8:0] expected,
                          inout logic [8:0] unknown);
        samples++;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if ($isunknown(seen[bit_index])) unknown[bit_index] = 1'b1;
        if (seen !== expected)
            fail($sformatf("start %s, %s: %s reads %b, expected %b", start, when, name, seen,
                           expected));
    endtask

    // With rb_sel high rb_code shows the fuse pins, which no reset clears.
    task automatic read_outputs(input string start, input string when);
        rb_sel = 1'b0;
        #(0.5);
        sample(start, when, "trim", {2'b00, trim}, 9'd0, trim_unknown);
        sample(start, when, "fuse_error", {8'd0, fuse_error}, 9'd0, flag_unknown);
        sample(start, when, "rb_code with rb_sel low", rb_code, 9'd0, read_unknown);
        rb_sel = 1'b1;
        #(0.5);
        sample(start, when, "trim", {2'b00, trim}, 9'd0, trim_unknown);
        sample(start, when, "fuse_error", {8'd0, fuse_error}, 9'd0, flag_unknown);
        sample(start, when, "rb_code with rb_sel high", rb_code, fuse_word, read_unknown);
        rb_sel = 1'b0;
    endtask

    // DEPOSITS
    // Every flop is written through force and release, which leaves the value in place until
    // the design next assigns it. The reset chain goes first because a low reset_n clears the
    // flops behind it only on its falling edge.
    integer     seed;
    logic [6:0] deposit;                    // force takes whole variables only
    logic [1:0] deposit_pair;
    logic       deposit_bit;

    task automatic draw(input logic unknown);
        deposit      = unknown ? 7'bx : $random(seed);
        deposit_pair = deposit[1:0];
        deposit_bit  = deposit[0];
    endtask

    task automatic deposit_state(input logic unknown);
        draw(unknown); force dut.reset_chain     = deposit_pair; release dut.reset_chain;
        draw(unknown); force dut.fuse_valid_meta = deposit_pair; release dut.fuse_valid_meta;
        draw(unknown); force dut.tst_mode_meta   = deposit_pair; release dut.tst_mode_meta;
        draw(unknown); force dut.tst_we_meta     = deposit_pair; release dut.tst_we_meta;
        draw(unknown); force dut.tst_we_seen     = deposit_bit;  release dut.tst_we_seen;
        draw(unknown); force dut.trim            = deposit;      release dut.trim;
        draw(unknown); force dut.fuse_error      = deposit_bit;  release dut.fuse_error;
        draw(unknown); force dut.fuse_loaded     = deposit_bit;  release dut.fuse_loaded;
    endtask

    function automatic real phase_draw();
        return 0.25 * ($unsigned($random(seed)) % 40);
    endfunction

    // SEQUENCE
    // fuse_valid, tst_mode and tst_we stay low, so the register must hold code 0 with
    // fuse_error low from the assertion of rst_n on.
    initial begin
        rst_n      = 1'b1;
        fuse_valid = 1'b0;
        tst_mode   = 1'b0;
        tst_we     = 1'b0;
        rb_sel     = 1'b0;
        fuse_word  = 9'd0;
        tst_code   = 7'd0;

        for (int start = 0; start < STARTS; start++) begin
            string name;
            int    held_edges, unknown_bits;
            name = start_names[start];
            seed = start_seeds[start];
            trim_unknown = 9'd0;
            flag_unknown = 9'd0;
            read_unknown = 9'd0;

            @(posedge clk);
            #(phase_draw());
            fuse_word = $random(seed);
            tst_code  = $random(seed);
            deposit_state(start == 0);

            @(posedge clk);
            #(phase_draw());
            rst_n = 1'b0;
            read_outputs(name, "rst_n asserted");
            held_edges = 1 + $unsigned($random(seed)) % 3;
            repeat (held_edges) @(posedge clk);
            #(phase_draw());
            read_outputs(name, "rst_n held");
            rst_n = 1'b1;
            read_outputs(name, "rst_n released");

            for (int edge_index = 1; edge_index <= WATCHED_EDGES; edge_index++) begin
                @(posedge clk);
                #(1.0);
                read_outputs(name, $sformatf("edge %0d after the release", edge_index));
            end

            unknown_bits = $countones(trim_unknown) + $countones(flag_unknown) +
                           $countones(read_unknown);
            unknown_outputs += unknown_bits;
            $display("start %s (seed %0d): %0d unknown output bits", name, start_seeds[start],
                     unknown_bits);
        end

        if (failures > REPORTED)
            $display("%0d further failures not printed", failures - REPORTED);
        $display("trim_reg_reset_tb: %0d starts, %0d samples, %0d unknown outputs, %0d failures",
                 STARTS, samples, unknown_outputs, failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(100_000.0);
        $fatal(1, "testbench: the reset test did not end within 100 us");
    end

endmodule
