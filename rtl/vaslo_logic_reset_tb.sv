// ----------------------------------------------------------------------------
// vaslo_logic_reset_tb.sv : known outputs after reset, RTL or gates
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module vaslo_logic_reset_tb;

    localparam realtime PERIOD = 40.0;

    logic [15:1] t;
    logic        tm;
    logic [3:0]  sel;
    logic        ck;
    logic        rst_n;
    wire  [3:0]  d;

    vaslo_logic dut (
        .t     (t),
        .tm    (tm),
        .sel   (sel),
        .ck    (ck),
        .rst_n (rst_n),
        .d     (d)
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    initial ck = 1'b0;
    always #(PERIOD / 2) ck = ~ck;

    // ------------------------------------------------------------------------
    // Unknown bits of d
    // ------------------------------------------------------------------------
    int unknown_outputs = 0;
    int samples         = 0;

    task automatic count_unknown(input string when);
        int bits = 0;
        for (int b = 0; b < 4; b++)
            if (d[b] === 1'bx || d[b] === 1'bz)
                bits++;
        samples++;
        if (bits > 0)
            $display("UNKNOWN %s at %0t: d %b", when, $realtime, d);
        unknown_outputs += bits;
    endtask

    // ------------------------------------------------------------------------
    // One cycle
    // ------------------------------------------------------------------------
    // Inputs change after the rise as the top drives them. d is read 1 ns
    // before each fall and 5 ns after it, past the unit delays of the gates.
    task automatic cycle(input logic [15:1] code, input logic test, input logic [3:0] which,
                         input bit sample, input string when);
        @(posedge ck);
        #1  tm  = test;
            sel = which;
        #3  t   = code;
        #15 if (sample) count_unknown(when);
        #6  if (sample) count_unknown(when);
    endtask

    function automatic logic [15:1] thermometer(input int level);
        return 15'((1 << level) - 1);
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up, reset asserted before the first fall takes a code
        rst_n = 1'b1;
        tm    = 1'b0;
        sel   = 4'd0;
        t     = thermometer(5);
        @(posedge ck);
        #1 $display("vaslo_logic_reset_tb: d before reset %b", d);
        #9 rst_n = 1'b0;
        #2 count_unknown("reset asserted");
        for (int level = 9; level < 12; level++)
            cycle(thermometer(level), 1'b0, 4'd0, 1, "reset low");

        // release, then normal and test mode cycles
        @(posedge ck);
        #10 rst_n = 1'b1;
        #9  count_unknown("reset released");
        for (int level = 0; level < 16; level++)
            cycle(thermometer(level), 1'b0, 4'd0, 1, "after release");
        for (int which = 0; which < 16; which++)
            cycle(thermometer(which), 1'b1, 4'(which), 1, "after release, test mode");
        cycle('0, 1'b0, 4'd0, 1, "after release");

        $display("vaslo_logic_reset_tb: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
