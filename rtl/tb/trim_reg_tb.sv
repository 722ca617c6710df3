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
    localparam int FUSE_READ     = SYNC_EDGES + 1;      // fuse code on rb_code
    localparam int FUSE_TRIM     = SYNC_EDGES + 2;      // fuse code on trim, through the active code
    localparam int TEST_TRIM     = SYNC_EDGES + 1;      // test write or return from test mode
    localparam int RELEASE_READ  = RELEASE_EDGES + FUSE_READ;
    localparam int RELEASE_TRIM  = RELEASE_EDGES + FUSE_TRIM;
    localparam int RELEASE_TEST  = RELEASE_EDGES + TEST_TRIM;
    localparam int TAIL_EDGES    = 3;                   // watched after the last landing edge

    // CODES
    int fuse_words [11] = '{37, -64, 63, -1, 1, -29, 12, 50, -50, 7, -7};
    int test_codes [14] = '{-64, 63, 0, -1, 1, 42, -43, 21, -22, 5, -6, 32, -33, 17};

    logic       clk = 1'b0;
    logic       rst_n, fuse_valid, tst_mode, tst_we, rb_sel;
    logic [6:0] fuse_word, tst_code;
    wire  [6:0] trim, rb_code;

    trim_reg dut (
        .clk(clk), .rst_n(rst_n),
        .fuse_valid(fuse_valid), .fuse_word(fuse_word),
        .tst_mode(tst_mode), .tst_we(tst_we), .tst_code(tst_code),
        .rb_sel(rb_sel), .trim(trim), .rb_code(rb_code)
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

    // REFERENCE MODEL
    // The settled state once the register has seen the present inputs.
    logic [6:0] model_fuse;                 // fuse word loaded since reset, 0 before
    logic       model_loaded;
    logic [6:0] model_trim;                 // active code

    task automatic model_update();
        if (!rst_n) begin
            model_fuse   = 7'd0;
            model_loaded = 1'b0;
            model_trim   = 7'd0;
        end else begin
            if (fuse_valid && !model_loaded) begin
                model_fuse   = fuse_word;
                model_loaded = 1'b1;
            end
            if (!tst_mode)
                model_trim = model_fuse;
            else if (tst_we)
                model_trim = tst_code;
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

    function automatic string code_text(input logic [6:0] code);
        return $sformatf("%0d (%b)", $signed(code), code);
    endfunction

    function automatic logic [6:0] code_of(input int value);
        return value[6:0];
    endfunction

    function automatic real phase_of(input int index);
        return STEP * (index % PHASES);
    endfunction

    task automatic check_now(input string what, input string name, input logic [6:0] seen,
                             input logic [6:0] expected);
        checks++;
        if (seen !== expected)
            fail($sformatf("%s: %s reads %s, expected %s at once", what, name, code_text(seen),
                           code_text(expected)));
    endtask

    // A code reads its old value up to the edge before its window, its new value from the last
    // edge of the window on, and either of them inside it.
    task automatic check_code(input string what, input string name, input int edge_index,
                              input real phase, input logic [6:0] seen, input logic [6:0] old_code,
                              input logic [6:0] new_code, input int landing);
        int   first, final_edge;
        logic ok;
        first      = landing - ((phase < APERTURE) ? 1 : 0);
        final_edge = landing + ((phase > PERIOD - APERTURE) ? 1 : 0);
        checks++;
        if (edge_index < first)
            ok = (seen === old_code);
        else if (edge_index >= final_edge)
            ok = (seen === new_code);
        else
            ok = (seen === old_code) || (seen === new_code);
        if (!ok) begin
            if (old_code === new_code)
                fail($sformatf("%s, edge %0d: %s reads %s, expected %s throughout", what,
                               edge_index, name, code_text(seen), code_text(old_code)));
            else
                fail($sformatf("%s, edge %0d: %s reads %s, expected %s up to edge %0d and %s from edge %0d",
                               what, edge_index, name, code_text(seen), code_text(old_code),
                               first - 1, code_text(new_code), final_edge));
        end
    endtask

    // SETTLED POINTS
    // Both readback paths are read after each edge, rb_sel low first.
    task automatic watch(input string what, input real phase,
                         input logic [6:0] trim_old, input logic [6:0] trim_new,
                         input int trim_landing,
                         input logic [6:0] fuse_old, input logic [6:0] fuse_new,
                         input int fuse_landing);
        logic [6:0] active, active_read, fuse_read;
        int last_edge;
        last_edge = ((trim_landing > fuse_landing) ? trim_landing : fuse_landing) + TAIL_EDGES;
        for (int edge_index = 1; edge_index <= last_edge; edge_index++) begin
            @(posedge clk);
            #(SAMPLE);
            active      = trim;
            active_read = rb_code;
            select_time = $realtime;
            rb_sel      = 1'b1;
            #(SAMPLE);
            fuse_read   = rb_code;
            select_time = $realtime;
            rb_sel      = 1'b0;
            check_code(what, "trim", edge_index, phase, active, trim_old, trim_new, trim_landing);
            check_code(what, "rb_code with rb_sel low", edge_index, phase, active_read,
                       trim_old, trim_new, trim_landing);
            check_code(what, "rb_code with rb_sel high", edge_index, phase, fuse_read,
                       fuse_old, fuse_new, fuse_landing);
        end
    endtask

    // STROBES
    typedef enum {RESET, FUSE_VALID, TEST_MODE, TEST_WRITE} input_kind;

    // A falling strobe may be followed DATA_DELAY later by new data, which the register must
    // ignore because it is no longer strobed.
    task automatic strobe_data(input input_kind kind, input logic level, input real phase,
                               input logic [6:0] word, input logic [6:0] code);
        logic [6:0] trim_old, fuse_old;
        int    trim_landing, fuse_landing;
        string what;
        @(posedge clk);
        #(phase);
        trim_old = model_trim;
        fuse_old = model_fuse;
        case (kind)
            RESET: begin
                if (!level) reset_time = $realtime;
                rst_n        = level;
                trim_landing = tst_mode ? RELEASE_TEST : RELEASE_TRIM;
                fuse_landing = RELEASE_READ;
                what         = level ? "rst_n released" : "rst_n asserted";
            end
            FUSE_VALID: begin
                fuse_valid   = level;
                trim_landing = FUSE_TRIM;
                fuse_landing = FUSE_READ;
                what         = level ? "fuse_valid rises" : "fuse_valid falls";
            end
            TEST_MODE: begin
                tst_mode     = level;
                trim_landing = TEST_TRIM;
                fuse_landing = TEST_TRIM;
                what         = level ? "tst_mode rises" : "tst_mode falls";
            end
            TEST_WRITE: begin
                tst_we       = level;
                trim_landing = TEST_TRIM;
                fuse_landing = TEST_TRIM;
                what         = level ? "tst_we rises" : "tst_we falls";
            end
        endcase
        what = $sformatf("%s %.2f ns after an edge", what, phase);
        model_update();

        // Reset is asserted asynchronously, so both codes clear without a clock edge.
        if (kind == RESET && !level) begin
            #(0.05);
            check_now(what, "trim", trim, model_trim);
            check_now(what, "rb_code with rb_sel low", rb_code, model_trim);
            select_time = $realtime;
            rb_sel      = 1'b1;
            #(0.05);
            check_now(what, "rb_code with rb_sel high", rb_code, model_fuse);
            select_time = $realtime;
            rb_sel      = 1'b0;
            trim_landing = 0;
            fuse_landing = 0;
        end

        if (word !== fuse_word || code !== tst_code) begin
            #(DATA_DELAY);
            if ((fuse_valid && word !== fuse_word) || (tst_we && code !== tst_code))
                $fatal(1, "testbench: data changed under a high strobe");
            fuse_word = word;
            tst_code  = code;
            model_update();
            what = $sformatf("%s, then fuse_word %0d and tst_code %0d", what, $signed(word),
                             $signed(code));
        end

        watch(what, phase, trim_old, model_trim, trim_landing, fuse_old, model_fuse, fuse_landing);
    endtask

    task automatic strobe(input input_kind kind, input logic level, input real phase);
        strobe_data(kind, level, phase, fuse_word, tst_code);
    endtask

    // DATA
    // fuse_word and tst_code change half a period after an edge, under low strobes.
    task automatic set_data(input logic [6:0] word, input logic [6:0] code);
        logic [6:0] trim_old, fuse_old;
        @(posedge clk);
        #(PERIOD / 2);
        if ((fuse_valid && word !== fuse_word) || (tst_we && code !== tst_code))
            $fatal(1, "testbench: data changed under a high strobe");
        trim_old  = model_trim;
        fuse_old  = model_fuse;
        fuse_word = word;
        tst_code  = code;
        model_update();
        watch($sformatf("fuse_word %0d, tst_code %0d", $signed(word), $signed(code)), PERIOD / 2,
              trim_old, model_trim, 1, fuse_old, model_fuse, 1);
    endtask

    task automatic set_word(input int value);
        set_data(code_of(value), tst_code);
    endtask

    task automatic set_code(input int value);
        set_data(fuse_word, code_of(value));
    endtask

    // CHANGES AWAY FROM AN EDGE
    // trim moves only on a rising edge or when rst_n is asserted, rb_code also when rb_sel moves.
    always @(trim)
        if ($realtime != edge_time && $realtime != reset_time)
            fail($sformatf("trim moved to %s away from a clock edge", code_text(trim)));

    always @(rb_code)
        if ($realtime != edge_time && $realtime != reset_time && $realtime != select_time)
            fail($sformatf("rb_code moved to %s away from a clock edge", code_text(rb_code)));

    // SEQUENCE
    initial begin
        rst_n      = 1'b1;
        fuse_valid = 1'b0;
        tst_mode   = 1'b0;
        tst_we     = 1'b0;
        rb_sel     = 1'b0;
        fuse_word  = 7'd0;
        tst_code   = 7'd0;

        // POWER-ON RESET
        strobe(RESET, 1'b0, 2.0);
        strobe(RESET, 1'b1, 3.0);

        // FUSE LOAD AT EVERY PHASE
        // Each load follows a warm reset with fuse_valid low. The word changes as soon as
        // fuse_valid falls, and a second pulse with that word must load nothing.
        for (int index = 0; index < PHASES; index++) begin
            strobe(RESET, 1'b0, phase_of(7 * index + 3));
            strobe(RESET, 1'b1, phase_of(11 * index + 5));
            set_word(fuse_words[index % 11]);
            strobe(FUSE_VALID, 1'b1, phase_of(index));
            strobe_data(FUSE_VALID, 1'b0, phase_of(PHASES - 1 - index),
                        code_of(fuse_words[(index + 1) % 11]), tst_code);
            strobe(FUSE_VALID, 1'b1, phase_of(13 * index + 1));
            strobe(FUSE_VALID, 1'b0, phase_of(17 * index + 2));
        end

        // WARM RESET WITH FUSE_VALID HELD HIGH
        // The word changes under a low fuse_valid and is not loaded when fuse_valid rises again.
        // It loads after the next reset, released at every phase.
        for (int index = 0; index < PHASES; index++) begin
            strobe_data(FUSE_VALID, 1'b0, phase_of(7 * index + 1),
                        code_of(fuse_words[(index + 2) % 11]), tst_code);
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

        // RETURN TO THE FUSE CODE AT EVERY PHASE
        strobe(TEST_MODE, 1'b0, 6.5);
        for (int index = 0; index < PHASES; index++) begin
            strobe(TEST_MODE, 1'b1, phase_of(11 * index + 6));
            set_code(test_codes[index % 14]);
            strobe(TEST_WRITE, 1'b1, phase_of(13 * index + 7));
            strobe(TEST_WRITE, 1'b0, phase_of(17 * index + 8));
            strobe(TEST_MODE, 1'b0, phase_of(index));
        end

        // TST_WE OUTSIDE TEST MODE
        set_code(-5);
        strobe(TEST_WRITE, 1'b1, 2.5);
        strobe(TEST_WRITE, 1'b0, 7.5);

        // FUSE LOAD DURING TEST MODE
        strobe(FUSE_VALID, 1'b0, 1.5);
        strobe(RESET, 1'b0, 8.5);
        strobe(RESET, 1'b1, 3.5);
        strobe(TEST_MODE, 1'b1, 5.5);
        set_code(63);
        strobe(TEST_WRITE, 1'b1, 6.5);
        strobe(TEST_WRITE, 1'b0, 2.5);
        set_word(-29);
        strobe(FUSE_VALID, 1'b1, 4.5);
        strobe(TEST_MODE, 1'b0, 7.5);

        // TEST MODE BEFORE ANY FUSE LOAD
        strobe(FUSE_VALID, 1'b0, 3.5);
        strobe(RESET, 1'b0, 1.5);
        strobe(RESET, 1'b1, 5.5);
        strobe(TEST_MODE, 1'b1, 2.5);
        set_code(-64);
        strobe(TEST_WRITE, 1'b1, 8.5);
        strobe(TEST_WRITE, 1'b0, 4.5);
        strobe(TEST_MODE, 1'b0, 9.5);

        // WARM RESET IN TEST MODE WITH FUSE_VALID HIGH
        set_word(12);
        strobe(FUSE_VALID, 1'b1, 6.5);
        strobe(TEST_MODE, 1'b1, 0.5);
        set_code(0);
        strobe(TEST_WRITE, 1'b1, 3.5);
        strobe(TEST_WRITE, 1'b0, 5.5);
        strobe(RESET, 1'b0, 2.5);
        strobe(RESET, 1'b1, 7.5);
        set_code(-1);
        strobe(TEST_WRITE, 1'b1, 9.5);
        strobe(TEST_WRITE, 1'b0, 1.5);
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
