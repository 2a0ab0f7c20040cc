// ----------------------------------------------------------------------------
// vaslo_logic_tb.sv : converter logic against its reference model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module vaslo_logic_tb;

    localparam realtime     PERIOD       = 40.0;
    localparam int          READY_CYCLES = 10;     // the logic's own value
    localparam logic [15:1] ALL_ONES     = '1;
    localparam int          SHOWN        = 20;
    localparam int          RANDOMS      = 32;
    localparam int          MIXED        = 2000;

    logic [15:1] t;
    logic        tm;
    logic [3:0]  sel;
    logic        bench_clock;
    logic        ck;
    logic        rst_n;
    logic        pd;
    logic [3:0]  d;
    logic        rdy;
    logic        wake;
    logic [3:0]  expected;
    logic        expected_rdy;
    logic        expected_wake;

    vaslo_logic dut (
        .t     (t),
        .tm    (tm),
        .sel   (sel),
        .ck    (ck),
        .rst_n (rst_n),
        .pd    (pd),
        .d     (d),
        .rdy   (rdy),
        .wake  (wake)
    );

    vaslo_logic_ref #(
        .READY_CYCLES (READY_CYCLES)
    ) reference (
        .t     (t),
        .tm    (tm),
        .sel   (sel),
        .ck    (ck),
        .rst_n (rst_n),
        .pd    (pd),
        .d     (expected),
        .rdy   (expected_rdy),
        .wake  (expected_wake)
    );

    // ------------------------------------------------------------------------
    // Clock driver
    // ------------------------------------------------------------------------
    // ck is CK stopped low by pd. It is made here without the driver's delay,
    // so the fall that a pd rise makes reaches the logic with pd itself.
    initial bench_clock = 1'b0;
    always #(PERIOD / 2) bench_clock = ~bench_clock;

    assign ck = bench_clock & ~pd;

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

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %s, %s at %0t: taken t %015b tm %b sel %0d rst_n %b, now rst_n %b pd %b, d %b rdy %b wake %b, expected %b %b %b",
                     phase, what, $realtime, taken_t, taken_tm, taken_sel, taken_rst_n, rst_n, pd,
                     d, rdy, wake, expected, expected_rdy, expected_wake);
        else
            $display("FAIL %s, %s at %0t", phase, what, $realtime);
    endtask

    // Icarus reads $isunknown of a concatenation as 1, so the bits are
    // passed through this function first.
    function automatic bit unknown(input logic [5:0] bits);
        return $isunknown(bits);
    endfunction

    task automatic check_output();
        checks++;
        if (unknown({expected, expected_rdy, expected_wake}))
            fail("reference unknown");
        else if (d !== expected)
            fail("output");
        else if (rdy !== expected_rdy || wake !== expected_wake)
            fail("rdy or wake");
    endtask

    task automatic check_clear();
        checks++;
        if (d !== 4'd0)
            fail("no clear on reset");
    endtask

    // ------------------------------------------------------------------------
    // One cycle as the top drives it
    // ------------------------------------------------------------------------
    // TM and SEL change just after CK rise and t once the comparators have
    // settled, 4 ns after it. d is read 1 ns before the fall, still holding
    // the previous cycle's result, and again 1 ns after it, because a
    // register taken on the rise would pass the first read alone.
    task automatic step(input logic [15:1] code, input logic test, input logic [3:0] which);
        @(posedge bench_clock);
        #1  tm  = test;
            sel = which;
        #3  t   = code;
        #15 check_output();
        #2  check_output();
    endtask

    // Same cycle, with RST_N set offset ns after the rise. An offset past
    // the fall lands in the low phase that follows.
    task automatic step_reset(input logic [15:1] code, input logic level, input realtime offset);
        @(posedge bench_clock);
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
    // Power-down checks
    // ------------------------------------------------------------------------
    // While watching, the outputs are read every 0.5 ns, a quarter of a
    // nanosecond away from every edge of the testbench. d must equal held
    // while holding is set.
    logic [3:0] held;
    bit         watching = 0;
    bit         holding  = 0;
    bit         started  = 0;

    task automatic sample();
        checks++;
        if (unknown({d, rdy, wake}))
            fail("unknown output");
        else if (d !== expected || rdy !== expected_rdy || wake !== expected_wake)
            fail("against reference");
        else if (pd && (rdy || wake))
            fail("rdy or wake high in power-down");
        else if (holding && d !== held)
            fail("d moved before rdy");
    endtask

    initial begin
        #0.25;
        forever begin
            #0.5;
            if (watching)
                sample();
        end
    end

    always @(d or rdy or wake)
        if (started && unknown({d, rdy, wake}))
            fail("unknown output");

    always @(posedge wake)
        if (pd !== 1'b0)
            fail("wake rose in power-down");

    always @(d)
        if (holding && rst_n === 1'b1)
            fail("d moved before rdy");

    // Read 1 ns after each fall of ck, counted here apart from the
    // reference: wake until the count, then rdy and that cycle's decision.
    task automatic check_waking(input int fall);
        checks++;
        if (fall < READY_CYCLES) begin
            if (rdy !== 1'b0 || wake !== 1'b1 || d !== held || expected_rdy !== 1'b0)
                fail($sformatf("waking, fall %0d", fall));
        end else if (rdy !== 1'b1 || wake !== 1'b0 || d !== expected || expected_rdy !== 1'b1) begin
            fail($sformatf("ready, fall %0d", fall));
        end
    endtask

    // Falls of ck after pd has fallen, up to limit
    task automatic count_falls(input int limit);
        #0.25 check_waking(0);
        for (int fall = 1; fall <= limit; fall++) begin
            @(negedge ck);
            if (fall == READY_CYCLES)
                holding = 0;
            #1 check_waking(fall);
        end
    endtask

    // Inputs of every cycle while watching, in one mode
    task automatic drive(input logic test, input logic [3:0] which);
        while (watching) begin
            @(posedge bench_clock);
            #1 tm  = test;
               sel = which;
            #3 t   = random_code();
        end
    endtask

    task automatic enter_power_down();
        pd      = 1'b1;
        held    = d;
        holding = 1;
    endtask

    // pd rises enter ns after a CK rise and falls leave ns after the rise
    // that comes cycles later, the same rise if cycles is zero.
    task automatic power_down(input realtime enter, input int cycles, input realtime leave,
                              input logic test);
        logic [3:0] which;

        which = test ? 4'($random(seed)) : 4'd0;
        repeat (2) step(random_code(), test, which);
        watching = 1;
        fork
            drive(test, which);
            begin
                @(posedge bench_clock);
                #(enter) enter_power_down();
                if (cycles == 0) begin
                    #(leave - enter) pd = 1'b0;
                end else begin
                    repeat (cycles) @(posedge bench_clock);
                    #(leave) pd = 1'b0;
                end
                count_falls(READY_CYCLES + 2);
                watching = 0;
            end
        join
        repeat (2) step(random_code(), test, which);
    endtask

    // A second power-down after some falls of the count restarts it.
    task automatic power_down_twice(input int falls, input logic test);
        logic [3:0] which;

        which = test ? 4'($random(seed)) : 4'd0;
        repeat (2) step(random_code(), test, which);
        watching = 1;
        fork
            drive(test, which);
            begin
                @(posedge bench_clock);
                #10 enter_power_down();
                @(posedge bench_clock);
                #30 pd = 1'b0;
                count_falls(falls);
                @(posedge bench_clock);
                #10 pd = 1'b1;
                @(posedge bench_clock);
                #10 pd = 1'b0;
                count_falls(READY_CYCLES + 2);
                watching = 0;
            end
        join
        repeat (2) step(random_code(), test, which);
    endtask

    // RST_N pulsed while pd is high clears d and leaves rdy low.
    task automatic reset_in_power_down();
        repeat (2) step(random_code(), 1'b0, 4'd0);
        watching = 1;
        fork
            drive(1'b0, 4'd0);
            begin
                @(posedge bench_clock);
                #10 enter_power_down();
                @(posedge bench_clock);
                #30 rst_n = 1'b0;
                held = 4'd0;
                #1 check_clear();
                @(posedge bench_clock);
                #10 rst_n = 1'b1;
                @(posedge bench_clock);
                #2 pd = 1'b0;
                count_falls(READY_CYCLES + 2);
                watching = 0;
            end
        join
        repeat (2) step(random_code(), 1'b0, 4'd0);
    endtask

    // RST_N low as pd falls, or during the count, makes the converter ready
    // at once, and d loads from the next fall.
    task automatic reset_while_waking(input int falls);
        repeat (2) step(random_code(), 1'b0, 4'd0);
        watching = 1;
        fork
            drive(1'b0, 4'd0);
            begin
                @(posedge bench_clock);
                #10 enter_power_down();
                if (falls == 0) begin
                    @(posedge bench_clock);
                    #10 rst_n = 1'b0;
                    holding = 0;
                    @(posedge bench_clock);
                    #10 pd = 1'b0;
                end else begin
                    @(posedge bench_clock);
                    #10 pd = 1'b0;
                    count_falls(falls);
                    @(posedge bench_clock);
                    #30 rst_n = 1'b0;
                    holding = 0;
                end
                #0.25 checks++;
                if (rdy !== 1'b1 || wake !== 1'b0 || d !== 4'd0)
                    fail("not ready in reset");
                @(posedge bench_clock);
                #10 rst_n = 1'b1;
                repeat (3) @(posedge bench_clock);
                watching = 0;
            end
        join
        repeat (2) step(random_code(), 1'b0, 4'd0);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Entry and exit points, in ns from CK rise: 2, 10 and 19.5 into the
    // high phase, 1, 10 and 19 into the low phase.
    realtime points [6] = '{2.0, 10.0, 19.5, 21.0, 30.0, 39.0};

    function automatic string mode(input int test);
        return test ? "test mode" : "normal";
    endfunction

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // power-up reset
        phase = "power-up";
        rst_n = 1'b0;
        pd    = 1'b0;
        tm    = 1'b0;
        sel   = 4'd0;
        t     = '0;
        repeat (2) step('0, 1'b0, 4'd0);
        step_reset('0, 1'b1, 10);
        started = 1;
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

        // power-down entered and left at every point, both modes
        for (int test = 0; test < 2; test++)
            foreach (points[enter])
                foreach (points[leave]) begin
                    phase = $sformatf("power-down %s, in at %0.1f, out at %0.1f",
                                      mode(test), points[enter], points[leave]);
                    power_down(points[enter], 2, points[leave], 1'(test));
                end

        // short pulses of pd, inside one phase or across an edge of CK
        for (int test = 0; test < 2; test++) begin
            phase = $sformatf("short pd, %s", mode(test));
            power_down(2.0, 0, 2.5, 1'(test));
            power_down(10.0, 0, 19.5, 1'(test));
            power_down(19.5, 0, 20.5, 1'(test));
            power_down(19.5, 0, 21.0, 1'(test));
            power_down(21.0, 0, 21.5, 1'(test));
            power_down(30.0, 0, 39.0, 1'(test));
            power_down(39.0, 1, 0.5, 1'(test));
            power_down(39.5, 1, 2.0, 1'(test));
        end

        // power-down again before rdy
        phase = "power-down during the count";
        power_down_twice(1, 1'b0);
        power_down_twice(READY_CYCLES - 1, 1'b1);

        // reset and power-down together
        phase = "reset in power-down";
        reset_in_power_down();
        phase = "reset as pd falls";
        reset_while_waking(0);
        phase = "reset during the count";
        reset_while_waking(4);

        // last capture
        phase = "end";
        step('0, 1'b0, 4'd0);

        $display("vaslo_logic_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
