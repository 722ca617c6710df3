// Self-checking testbench of trim_reg against a behavioural model of the register.
`timescale 1ns / 1ps

module trim_reg_tb;

    // CLOCK AND PHASES
    localparam real PERIOD     = 10.0;      // 100 MHz
    localparam real STEP       = 0.25;      // phase step of the asynchronous inputs
    localparam int  PHASES     = 40;        // 0 to 9.75 ns after a rising edge
    localparam real SAMPLE     = 1.0;       // settled point after each rising edge
    localparam real DATA_DELAY = 0.1;       // data change after its strobe falls
    localparam int  REPORTED   = 40;        // failures printed in full

    // An input that changes this close to a clock edge may be taken by that edge or by the next
    // one, so the register may act one edge early or late. Elsewhere in the period it is exact.
    localparam real APERTURE = 1.0;

    // LATENCY
    // Rising edges from an input change to the edge that shows it, the first edge after the
    // change being edge 1.
    localparam int SYNC_EDGES    = 2;
    localparam int RELEASE_EDGES = 2;
    localparam int LOAD_EDGES    = SYNC_EDGES + 1;      // fuse load, test write or end of test mode
    localparam int RELEASE_LOAD  = RELEASE_EDGES + LOAD_EDGES;
    localparam int TAIL_EDGES    = 3;                   // watched after the last landing edge
    localparam int MEASURE_EDGES = 20;                  // tester's reading at a written code

    // CODES
    int fuse_codes [11] = '{37, -64, 63, -1, 1, -29, 12, 50, -50, 7, -7};
    int test_codes [14] = '{-64, 63, 0, -1, 1, 42, -43, 21, -22, 5, -6, 32, -33, 17};

    // Each code's word has a blown fuse at its position, the one that fails to blow.
    int unblown_codes [9] = '{37, -29, 5, 12, 21, 50, -29, -50, -29};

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

    realtime edge_time   = -1.0;
    realtime reset_time  = -1.0;
    realtime select_time = -1.0;

    initial begin
        #(PERIOD);
        forever begin
            edge_time = $realtime;
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // FUSE WORDS
    // A blown fuse reads 1, and a programmed word has its programmed fuse blown and an even number
    // of blown fuses.
    function automatic logic [6:0] code_of(input int value);
        return value[6:0];
    endfunction

    function automatic logic [8:0] fused(input int value);
        logic [6:0] code;
        code = code_of(value);
        return {1'b1 ^ (^code), 1'b1, code};
    endfunction

    function automatic logic fuse_good(input logic [8:0] word);
        return word[7] && ($countones(word) % 2 == 0);
    endfunction

    // Every fifth word is virgin and every fifth another has one fuse flipped.
    function automatic logic [8:0] fuse_word_of(input int index);
        logic [8:0] word;
        word = fused(fuse_codes[index % 11]);
        case (index % 5)
            2:       return word ^ (9'd1 << (index % 9));
            4:       return 9'd0;
            default: return word;
        endcase
    endfunction

    // REFERENCE MODEL
    // The settled state once the register has seen the present inputs. The active value is
    // {fuse_error, trim}.
    logic [7:0] model_active;
    logic       model_loaded;               // fuse word taken since reset or test mode

    task automatic model_update();
        if (!rst_n) begin
            model_active = 8'd0;
            model_loaded = 1'b0;
        end else if (tst_mode) begin
            model_loaded = 1'b0;
            if (tst_we)
                model_active = {1'b0, tst_code};
        end else if (!model_loaded) begin
            if (fuse_valid) begin
                model_active = fuse_good(fuse_word) ? {1'b0, fuse_word[6:0]} : 8'h80;
                model_loaded = 1'b1;
            end else begin
                model_active = 8'd0;
            end
        end
    endtask

    // FAILURES
    int failures = 0;
    int checks   = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL at %.2f ns: %s", $realtime, message);
    endtask

    function automatic string active_text(input logic [8:0] value);
        return $sformatf("%0d with fuse_error %b (%b)", $signed(value[6:0]), value[7], value);
    endfunction

    task automatic check_now(input string what, input string name, input logic [8:0] seen,
                             input logic [8:0] expected);
        checks++;
        if (seen !== expected)
            fail($sformatf("%s: %s reads %b, expected %b at once", what, name, seen, expected));
    endtask

    // A value reads its old state up to the edge before its window, its new state from the last
    // edge of the window on, and either of them inside it.
    task automatic check_active(input string what, input string name, input int edge_index,
                                input real phase, input logic [8:0] seen,
                                input logic [8:0] old_value, input logic [8:0] new_value,
                                input int landing);
        int   first, final_edge;
        logic ok;
        first      = landing - ((phase < APERTURE) ? 1 : 0);
        final_edge = landing + ((phase > PERIOD - APERTURE) ? 1 : 0);
        checks++;
        if (edge_index < first)
            ok = (seen === old_value);
        else if (edge_index >= final_edge)
            ok = (seen === new_value);
        else
            ok = (seen === old_value) || (seen === new_value);
        if (!ok) begin
            if (old_value === new_value)
                fail($sformatf("%s, edge %0d: %s reads %s, expected %s throughout", what,
                               edge_index, name, active_text(seen), active_text(old_value)));
            else
                fail($sformatf("%s, edge %0d: %s reads %s, expected %s up to edge %0d and %s from edge %0d",
                               what, edge_index, name, active_text(seen), active_text(old_value),
                               first - 1, active_text(new_value), final_edge));
        end
    endtask

    // SETTLED POINTS
    // Both readback paths are read after each edge, rb_sel low first. With rb_sel high rb_code
    // must show the fuse pins as they stand.
    task automatic watch(input string what, input real phase, input logic [7:0] old_active,
                         input int landing);
        logic [8:0] outputs, active_read, fuse_read;
        for (int edge_index = 1; edge_index <= landing + TAIL_EDGES; edge_index++) begin
            @(posedge clk);
            #(SAMPLE);
            outputs     = {1'b0, fuse_error, trim};
            active_read = rb_code;
            select_time = $realtime;
            rb_sel      = 1'b1;
            #(SAMPLE);
            fuse_read   = rb_code;
            select_time = $realtime;
            rb_sel      = 1'b0;
            check_active(what, "fuse_error and trim", edge_index, phase, outputs,
                         {1'b0, old_active}, {1'b0, model_active}, landing);
            check_active(what, "rb_code with rb_sel low", edge_index, phase, active_read,
                         {1'b0, old_active}, {1'b0, model_active}, landing);
            check_now($sformatf("%s, edge %0d", what, edge_index), "rb_code with rb_sel high",
                      fuse_read, fuse_word);
        end
    endtask

    // The fuse word may change under a high fuse_valid only in test mode, where fuses are blown.
    task automatic check_data(input logic [8:0] word, input logic [6:0] code);
        if ((fuse_valid && !tst_mode && word !== fuse_word) || (tst_we && code !== tst_code))
            $fatal(1, "testbench: data changed under a high strobe");
    endtask

    // STROBES
    typedef enum {RESET, FUSE_VALID, TEST_MODE, TEST_WRITE} input_kind;

    // A falling strobe may be followed DATA_DELAY later by new data, which the register must
    // ignore because it is no longer strobed.
    task automatic strobe_data(input input_kind kind, input logic level, input real phase,
                               input logic [8:0] word, input logic [6:0] code);
        logic [7:0] old_active;
        int    landing;
        string what;
        @(posedge clk);
        #(phase);
        old_active = model_active;
        landing    = LOAD_EDGES;
        case (kind)
            RESET: begin
                if (!level) reset_time = $realtime;
                rst_n   = level;
                landing = RELEASE_LOAD;
                what    = level ? "rst_n released" : "rst_n asserted";
            end
            FUSE_VALID: begin
                fuse_valid = level;
                what       = level ? "fuse_valid rises" : "fuse_valid falls";
            end
            TEST_MODE: begin
                tst_mode = level;
                what     = level ? "tst_mode rises" : "tst_mode falls";
            end
            TEST_WRITE: begin
                tst_we = level;
                what   = level ? "tst_we rises" : "tst_we falls";
            end
        endcase
        what = $sformatf("%s %.2f ns after an edge", what, phase);
        model_update();

        // Reset is asserted asynchronously, so the outputs clear without a clock edge.
        if (kind == RESET && !level) begin
            #(0.05);
            check_now(what, "fuse_error and trim", {1'b0, fuse_error, trim}, {1'b0, model_active});
            check_now(what, "rb_code with rb_sel low", rb_code, {1'b0, model_active});
            select_time = $realtime;
            rb_sel      = 1'b1;
            #(0.05);
            check_now(what, "rb_code with rb_sel high", rb_code, fuse_word);
            select_time = $realtime;
            rb_sel      = 1'b0;
            landing     = 0;
        end

        if (word !== fuse_word || code !== tst_code) begin
            #(DATA_DELAY);
            check_data(word, code);
            fuse_word = word;
            tst_code  = code;
            model_update();
            what = $sformatf("%s, then fuse_word %b and tst_code %0d", what, word, $signed(code));
        end

        watch(what, phase, old_active, landing);
    endtask

    task automatic strobe(input input_kind kind, input logic level, input real phase);
        strobe_data(kind, level, phase, fuse_word, tst_code);
    endtask

    // DATA
    // fuse_word and tst_code change half a period after an edge.
    task automatic set_data(input logic [8:0] word, input logic [6:0] code);
        logic [7:0] old_active;
        @(posedge clk);
        #(PERIOD / 2);
        check_data(word, code);
        old_active = model_active;
        fuse_word  = word;
        tst_code   = code;
        model_update();
        watch($sformatf("fuse_word %b, tst_code %0d", word, $signed(code)), PERIOD / 2,
              old_active, 1);
    endtask

    task automatic set_word(input logic [8:0] word);
        set_data(word, tst_code);
    endtask

    task automatic set_code(input int value);
        set_data(fuse_word, code_of(value));
    endtask

    task automatic test_write(input int value, input real rise, input real fall);
        set_code(value);
        strobe(TEST_WRITE, 1'b1, rise);
        strobe(TEST_WRITE, 1'b0, fall);
    endtask

    // BLOW AND VERIFY
    // A virgin part is written, measured, blown one fuse at a time and read back, and leaves test
    // mode with the blown code, all without a reset. The fuses set in unblown fail to blow.
    task automatic blow_and_verify(input int code, input logic [8:0] unblown, input int index);
        logic [8:0] target;
        target = fused(code);
        if (unblown & ~target)
            $fatal(1, "testbench: fuses %b fail to blow but are not blown in %b", unblown, target);

        strobe(FUSE_VALID, 1'b0, phase_of(3 * index + 1));
        strobe(RESET, 1'b0, phase_of(5 * index + 2));
        set_word(9'd0);
        strobe(RESET, 1'b1, phase_of(7 * index + 3));
        strobe(FUSE_VALID, 1'b1, phase_of(11 * index + 4));

        strobe(TEST_MODE, 1'b1, phase_of(13 * index + 5));
        test_write(code, phase_of(17 * index + 6), phase_of(19 * index + 7));
        watch("measuring", PERIOD / 2, model_active, MEASURE_EDGES);

        for (int position = 0; position < 9; position++)
            if (target[position] && !unblown[position])
                set_word(fuse_word | (9'd1 << position));

        strobe(TEST_MODE, 1'b0, phase_of(index));
    endtask

    function automatic real phase_of(input int index);
        return STEP * (index % PHASES);
    endfunction

    // CHANGES AWAY FROM AN EDGE
    // The outputs move only on a rising edge or when rst_n is asserted, rb_code also when rb_sel
    // moves.
    always @(trim or fuse_error)
        if ($realtime != edge_time && $realtime != reset_time)
            fail($sformatf("trim or fuse_error moved to %s away from a clock edge",
                           active_text({1'b0, fuse_error, trim})));

    always @(rb_code)
        if ($realtime != edge_time && $realtime != reset_time && $realtime != select_time)
            fail($sformatf("rb_code moved to %b away from a clock edge", rb_code));

    // SEQUENCE
    initial begin
        rst_n      = 1'b1;
        fuse_valid = 1'b0;
        tst_mode   = 1'b0;
        tst_we     = 1'b0;
        fuse_word  = 9'd0;
        tst_code   = 7'd0;

        select_time = $realtime;
        rb_sel      = 1'b0;

        // POWER-ON RESET
        strobe(RESET, 1'b0, 2.0);
        strobe(RESET, 1'b1, 3.0);

        // FUSE LOAD AT EVERY PHASE
        // Each load follows a warm reset with fuse_valid low. The word changes as soon as
        // fuse_valid falls, and a second pulse with that word must load nothing.
        for (int index = 0; index < PHASES; index++) begin
            strobe(RESET, 1'b0, phase_of(7 * index + 3));
            strobe(RESET, 1'b1, phase_of(11 * index + 5));
            set_word(fuse_word_of(index));
            strobe(FUSE_VALID, 1'b1, phase_of(index));
            strobe_data(FUSE_VALID, 1'b0, phase_of(PHASES - 1 - index), fuse_word_of(index + 1),
                        tst_code);
            strobe(FUSE_VALID, 1'b1, phase_of(13 * index + 1));
            strobe(FUSE_VALID, 1'b0, phase_of(17 * index + 2));
        end

        // WARM RESET WITH FUSE_VALID HELD HIGH
        // The word changes under a low fuse_valid and is not loaded when fuse_valid rises again.
        // It loads after the next reset, released at every phase.
        for (int index = 0; index < PHASES; index++) begin
            strobe_data(FUSE_VALID, 1'b0, phase_of(7 * index + 1), fuse_word_of(index + 2),
                        tst_code);
            strobe(FUSE_VALID, 1'b1, phase_of(11 * index + 2));
            strobe(RESET, 1'b0, phase_of(13 * index + 4));
            strobe(RESET, 1'b1, phase_of(index));
        end

        // TEST WRITES AT EVERY PHASE
        // tst_code moves on to the next code as soon as tst_we falls.
        strobe(TEST_MODE, 1'b1, 4.5);
        set_code(test_codes[0]);
        for (int index = 0; index < PHASES; index++) begin
            strobe(TEST_WRITE, 1'b1, phase_of(index));
            strobe_data(TEST_WRITE, 1'b0, phase_of(7 * index + 5), fuse_word,
                        code_of(test_codes[(index + 1) % 14]));
        end

        // RETURN TO THE FUSE WORD AT EVERY PHASE
        // The word changes in test mode, with fuse_valid high, and is taken when test mode ends.
        strobe(TEST_MODE, 1'b0, 6.5);
        for (int index = 0; index < PHASES; index++) begin
            strobe(TEST_MODE, 1'b1, phase_of(11 * index + 6));
            set_data(fuse_word_of(index + 3), code_of(test_codes[index % 14]));
            strobe(TEST_WRITE, 1'b1, phase_of(13 * index + 7));
            strobe(TEST_WRITE, 1'b0, phase_of(17 * index + 8));
            strobe(TEST_MODE, 1'b0, phase_of(index));
        end

        // BLOWN PARTS
        for (int index = 0; index < 11; index++)
            blow_and_verify(fuse_codes[index], 9'd0, index);
        blow_and_verify(0, 9'd0, 11);

        // ONE FUSE THAT FAILS TO BLOW, AT EVERY POSITION
        for (int position = 0; position < 9; position++)
            blow_and_verify(unblown_codes[position], 9'd1 << position, position + 20);

        // VIRGIN PART UNDER TEST
        // No fuse blows, so the part returns to code 0 with the flag raised.
        blow_and_verify(-17, fused(-17), 30);

        // TEST MODE ENDS WITH FUSE_VALID LOW
        // The sense is off while the fuses are blown, so the code is 0 until fuse_valid returns.
        strobe(TEST_MODE, 1'b1, 4.25);
        test_write(44, 7.25, 0.25);
        strobe(FUSE_VALID, 1'b0, 5.75);
        set_word(fused(44));
        strobe(TEST_MODE, 1'b0, 8.75);
        strobe(FUSE_VALID, 1'b1, 3.75);

        // TST_WE OUTSIDE TEST MODE
        test_write(-5, 2.5, 7.5);

        // FUSE LOAD DURING TEST MODE
        strobe(FUSE_VALID, 1'b0, 1.5);
        strobe(RESET, 1'b0, 8.5);
        strobe(RESET, 1'b1, 3.5);
        strobe(TEST_MODE, 1'b1, 5.5);
        test_write(63, 6.5, 2.5);
        set_word(fused(-29));
        strobe(FUSE_VALID, 1'b1, 4.5);
        strobe(TEST_MODE, 1'b0, 7.5);

        // TEST MODE BEFORE ANY FUSE LOAD
        strobe(FUSE_VALID, 1'b0, 3.5);
        strobe(RESET, 1'b0, 1.5);
        strobe(RESET, 1'b1, 5.5);
        strobe(TEST_MODE, 1'b1, 2.5);
        test_write(-64, 8.5, 4.5);
        strobe(TEST_MODE, 1'b0, 9.5);

        // WARM RESET IN TEST MODE WITH FUSE_VALID HIGH
        set_word(fused(12));
        strobe(FUSE_VALID, 1'b1, 6.5);
        strobe(TEST_MODE, 1'b1, 0.5);
        test_write(0, 3.5, 5.5);
        strobe(RESET, 1'b0, 2.5);
        strobe(RESET, 1'b1, 7.5);
        test_write(-1, 9.5, 1.5);
        strobe(TEST_MODE, 1'b0, 4.5);

        // RESET DURING A TEST WRITE
        // tst_mode and tst_we stay high through the reset, so the write lands after the release.
        strobe(TEST_MODE, 1'b1, 8.5);
        set_code(42);
        strobe(TEST_WRITE, 1'b1, 5.5);
        strobe(RESET, 1'b0, 6.5);
        strobe(RESET, 1'b1, 1.5);
        strobe(TEST_WRITE, 1'b0, 3.5);
        strobe(TEST_MODE, 1'b0, 2.5);

        if (failures > REPORTED)
            $display("%0d further failures not printed", failures - REPORTED);
        $display("trim_reg_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(1_000_000.0);
        $fatal(1, "testbench: the sequence did not end within 1 ms");
    end

endmodule
