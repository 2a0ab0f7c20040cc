// ----------------------------------------------------------------------------
// vaslo_logic_tb.sv : converter logic against its reference model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module vaslo_logic_tb;

    localparam realtime     PERIOD    = 40.0;
    localparam logic [15:1] ALL_ONES  = '1;
    localparam int          SHOWN     = 20;
    localparam int          RANDOMS   = 32;
    localparam int          MIXED     = 2000;

    logic [15:1] t;
    logic        tm;
    logic [3:0]  sel;
    logic        ck;
    logic        rst_n;
    logic [3:0]  d;
    logic [3:0]  expected;

    vaslo_logic dut (
        .t     (t),
        .tm    (tm),
        .sel   (sel),
        .ck    (ck),
        .rst_n (rst_n),
        .d     (d)
    );

    vaslo_logic_ref reference (
        .t     (t),
        .tm    (tm),
        .sel   (sel),
        .ck    (ck),
        .rst_n (rst_n),
        .d     (expected)
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    initial ck = 1'b0;
    always #(PERIOD / 2) ck = ~ck;

    // ------------------------------------------------------------------------
    // Inputs taken at the last fall
    // ------------------------------------------------------------------------
    logic [15:1] taken_t;
    logic        taken_tm;
    logic [3:0]  taken_sel;
    logic        taken_rst_n;

    always @(negedge ck) begin
        taken_t     <= t;
        taken_tm    <= tm;
        taken_sel   <= sel;
        taken_rst_n <= rst_n;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    string phase;
    int    checks   = 0;
    int    failures = 0;
    int    seed     = 1;

    task automatic fail(input string what, input logic [3:0] want);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %s, %s at %0t: taken t %015b tm %b sel %0d rst_n %b, now rst_n %b, d %b, expected %b",
                     phase, what, $realtime, taken_t, taken_tm, taken_sel, taken_rst_n, rst_n, d, want);
        else
            $display("FAIL %s, %s at %0t", phase, what, $realtime);
    endtask

    task automatic check_output();
        checks++;
        if ($isunknown(expected))
            fail("reference unknown", expected);
        else if (d !== expected)
            fail("output", expected);
    endtask

    task automatic check_clear();
        checks++;
        if (d !== 4'd0)
            fail("no clear on reset", 4'd0);
    endtask

    // ------------------------------------------------------------------------
    // One cycle as the top drives it
    // ------------------------------------------------------------------------
    // TM and SEL change just after CK rise and t once the comparators have
    // settled, 4 ns after it. d is read 1 ns before the fall, still holding
    // the previous cycle's result, and again 1 ns after it, because a
    // register taken on the rise would pass the first read alone.
    task automatic step(input logic [15:1] code, input logic test, input logic [3:0] which);
        @(posedge ck);
        #1  tm  = test;
            sel = which;
        #3  t   = code;
        #15 check_output();
        #2  check_output();
    endtask

    // Same cycle, with RST_N set offset ns after the rise. An offset past
    // the fall lands in the low phase that follows.
    task automatic step_reset(input logic [15:1] code, input logic level, input realtime offset);
        @(posedge ck);
        #1 tm  = 1'b0;
           sel = 4'd0;
        #3 t   = code;
        if (offset < 19) begin
            #(offset - 4) rst_n = level;
            #1 if (!level) check_clear();
            #(19 - offset - 1) check_output();
            #2 check_output();
        end else begin
            #15 check_output();
            #2  check_output();
            #(offset - 21) rst_n = level;
            #1 if (!level) check_clear();
        end
    endtask

    function automatic logic [15:1] random_code();
        return 15'($random(seed));
    endfunction

    // Reset asserted and released at the given offsets from the rise, with
    // a full count in d beforehand so that the clear can be seen.
    task automatic reset_during_operation(input realtime assert_at, input realtime release_at);
        step(ALL_ONES, 1'b0, 4'd0);
        step_reset(ALL_ONES, 1'b0, assert_at);
        repeat (3) step(random_code() | 15'd1, 1'b0, 4'd0);
        step(ALL_ONES, 1'b1, 4'd15);
        step_reset(ALL_ONES, 1'b1, release_at);
        repeat (6) step(random_code(), 1'b0, 4'd0);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up reset
        phase = "power-up";
        rst_n = 1'b0;
        tm    = 1'b0;
        sel   = 4'd0;
        t     = '0;
        repeat (2) step('0, 1'b0, 4'd0);
        step_reset('0, 1'b1, 10);
        step('0, 1'b0, 4'd0);

        // every code, thermometer or with bubbles
        phase = "normal";
        for (int code = 0; code < 2 ** 15; code++)
            step(15'(code), 1'b0, 4'd0);

        // test mode, every SEL
        phase = "test mode";
        for (int which = 0; which < 16; which++) begin
            step('0, 1'b1, 4'(which));
            step(ALL_ONES, 1'b1, 4'(which));
            for (int k = 0; k < 15; k++) begin
                step(15'(1) << k, 1'b1, 4'(which));
                step(~(15'(1) << k), 1'b1, 4'(which));
            end
            repeat (RANDOMS) step(random_code(), 1'b1, 4'(which));
        end

        // modes mixed cycle by cycle
        phase = "mixed";
        repeat (MIXED) step(random_code(), 1'($random(seed)), 4'($random(seed)));

        // reset while CK runs
        phase = "reset, ck high";
        reset_during_operation(10, 10);
        phase = "reset, ck low";
        reset_during_operation(30, 30);
        phase = "reset, asserted high, released low";
        reset_during_operation(10, 30);

        // last capture
        phase = "end";
        step('0, 1'b0, 4'd0);

        $display("vaslo_logic_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
