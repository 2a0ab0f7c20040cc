// ----------------------------------------------------------------------------
// vaslo_logic_reset_tb.sv : known outputs after reset, RTL or gates
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module vaslo_logic_reset_tb;

    localparam realtime PERIOD = 40.0;
    localparam int      LIMIT  = 64;

    // ------------------------------------------------------------------------
    // Three copies of the logic
    // ------------------------------------------------------------------------
    // Copy 0 is reset with pd low, copy 1 is powered down and reset from
    // power-up, and copy 2 is powered down from power-up without reset.
    logic [15:1] t;
    logic        tm;
    logic [3:0]  sel;
    logic        bench_clock;
    logic [2:0]  ck;
    logic [2:0]  rst_n;
    logic [2:0]  pd;
    wire  [3:0]  d    [3];
    wire         rdy  [3];
    wire         wake [3];

    for (genvar copy = 0; copy < 3; copy++) begin : copies
        assign ck[copy] = bench_clock & ~pd[copy];

        vaslo_logic dut (
            .t     (t),
            .tm    (tm),
            .sel   (sel),
            .ck    (ck[copy]),
            .rst_n (rst_n[copy]),
            .pd    (pd[copy]),
            .d     (d[copy]),
            .rdy   (rdy[copy]),
            .wake  (wake[copy])
        );
    end

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    initial bench_clock = 1'b0;
    always #(PERIOD / 2) bench_clock = ~bench_clock;

    // ------------------------------------------------------------------------
    // Unknown bits of d, rdy and wake
    // ------------------------------------------------------------------------
    int unknown_outputs = 0;
    int samples         = 0;

    task automatic count_unknown(input int copy, input bit with_d, input string when);
        logic [5:0] outputs;
        int         bits = 0;

        outputs = {with_d ? d[copy] : 4'd0, rdy[copy], wake[copy]};
        for (int b = 0; b < 6; b++)
            if (outputs[b] === 1'bx || outputs[b] === 1'bz)
                bits++;
        samples++;
        if (bits > 0)
            $display("UNKNOWN copy %0d, %s at %0t: d %b rdy %b wake %b",
                     copy, when, $realtime, d[copy], rdy[copy], wake[copy]);
        unknown_outputs += bits;
    endtask

    // ------------------------------------------------------------------------
    // One cycle
    // ------------------------------------------------------------------------
    // Inputs change after the rise as the top drives them. The outputs are
    // read 1 ns before each fall and 5 ns after it, past the unit delays of
    // the gates.
    task automatic cycle(input int copy, input logic [15:1] code, input logic test,
                         input logic [3:0] which, input bit sample, input string when);
        @(posedge bench_clock);
        #1  tm  = test;
            sel = which;
        #3  t   = code;
        #15 if (sample) count_unknown(copy, 1, when);
        #6  if (sample) count_unknown(copy, 1, when);
    endtask

    function automatic logic [15:1] thermometer(input int level);
        return 15'((1 << level) - 1);
    endfunction

    // Normal and test mode cycles
    task automatic run(input int copy, input string when);
        for (int level = 0; level < 16; level++)
            cycle(copy, thermometer(level), 1'b0, 4'd0, 1, when);
        for (int which = 0; which < 16; which++)
            cycle(copy, thermometer(which), 1'b1, 4'(which), 1, {when, ", test mode"});
        cycle(copy, '0, 1'b0, 4'd0, 1, when);
    endtask

    // pd falls 10 ns into a high phase, and the outputs are read after
    // every fall until rdy rises. d is read throughout if with_d is set and
    // otherwise once rdy is up.
    task automatic wake_up(input int copy, input bit with_d);
        int falls = 0;

        @(posedge bench_clock);
        #10 pd[copy] = 1'b0;
        #1 count_unknown(copy, with_d, "pd fallen");
        while (rdy[copy] !== 1'b1 && falls < LIMIT) begin
            @(negedge ck[copy]);
            falls++;
            #1 count_unknown(copy, with_d, "waking");
        end
        if (rdy[copy] !== 1'b1) begin
            $display("UNKNOWN copy %0d: rdy still low %0d falls after pd", copy, falls);
            unknown_outputs++;
        end
        $display("vaslo_logic_reset_tb: copy %0d ready on fall %0d after pd", copy, falls);
        count_unknown(copy, 1, "ready");
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 1, " ns", 0);

        rst_n = 3'b101;
        pd    = 3'b110;
        tm    = 1'b0;
        sel   = 4'd0;
        t     = thermometer(5);

        // copies 1 and 2 at power-up
        #1 count_unknown(1, 1, "pd and reset at power-up");
           count_unknown(2, 0, "pd alone at power-up");

        // copy 0, reset asserted before the first fall takes a code
        @(posedge bench_clock);
        #1 $display("vaslo_logic_reset_tb: d before reset %b", d[0]);
        #9 rst_n[0] = 1'b0;
        #2 count_unknown(0, 1, "reset asserted");
        for (int level = 9; level < 12; level++)
            cycle(0, thermometer(level), 1'b0, 4'd0, 1, "reset low");

        // copy 0 released, then normal and test mode cycles
        @(posedge bench_clock);
        #10 rst_n[0] = 1'b1;
        #9  count_unknown(0, 1, "reset released");
        run(0, "after release");

        // copy 1, reset released in power-down, then woken
        count_unknown(1, 1, "pd and reset");
        @(posedge bench_clock);
        #10 rst_n[1] = 1'b1;
        #9  count_unknown(1, 1, "reset released in power-down");
        repeat (2) cycle(1, '0, 1'b0, 4'd0, 1, "pd after reset");
        wake_up(1, 1);
        run(1, "after wake-up");

        // copy 2, never reset. d keeps its unknown power-up value until rdy
        // rises, and rdy and wake must be known throughout.
        count_unknown(2, 0, "pd alone");
        $display("vaslo_logic_reset_tb: copy 2 d before wake-up %b", d[2]);
        wake_up(2, 0);
        run(2, "after wake-up");

        $display("vaslo_logic_reset_tb: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
