// ----------------------------------------------------------------------------
// vaslo_logic.sv : ones-count encoder, test mux, output register
// ----------------------------------------------------------------------------

module vaslo_logic (
    input  logic [15:1] t,
    input  logic        tm,
    input  logic [3:0]  sel,
    input  logic        ck,
    input  logic        rst_n,
    input  logic        pd,
    output logic [3:0]  d,
    output logic        rdy,
    output logic        wake
);

    // Falls of ck from pd falling to rdy. The tails settle within 8 cycles
    // at the slowest corner (powerdown testbench), and a pd fall just before
    // a ck fall makes its truncated cycle the count's first, so rdy offers
    // cycle 9 at the earliest: one cycle in hand.
    localparam int READY_CYCLES = 10;
    localparam int WIDTH        = $clog2(READY_CYCLES + 1);

    // ------------------------------------------------------------------------
    // Ones count
    // ------------------------------------------------------------------------
    // Every comparator adds its own one, so a bubble in the thermometer code
    // moves the count by one instead of to a distant code.
    logic [3:0] count;

    always_comb begin
        count = '0;
        for (int k = 1; k <= 15; k++)
            count = count + 4'(t[k]);
    end

    // ------------------------------------------------------------------------
    // Test mux
    // ------------------------------------------------------------------------
    logic [15:0] taps;
    logic [3:0]  next;

    assign taps = {t, 1'b0};

    always_comb begin
        if (tm)
            next = {3'b000, taps[sel]};
        else
            next = count;
    end

    // ------------------------------------------------------------------------
    // Wake count
    // ------------------------------------------------------------------------
    // Reset marks the converter ready, since the bias is taken as settled
    // after a plain reset. pd wins over rst_n, and the two never assert the
    // set and the clear of rdy at once.
    logic [WIDTH-1:0] falls;
    logic             clear_n;
    logic             preset_n;
    logic             last;

    assign clear_n  = rst_n & ~pd;
    assign preset_n = rst_n | pd;
    assign last     = falls == WIDTH'(READY_CYCLES - 1);

    always_ff @(negedge ck or negedge clear_n) begin
        if (!clear_n)
            falls <= '0;
        else if (!rdy)
            falls <= falls + 1'b1;
    end

    // The flow's SystemVerilog front end accepts one asynchronous control per
    // register, so for synthesis the kit's register with set and clear is
    // placed by name. Simulators read the same register from the block below.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dfbbn_1 ready_register (
        .D       (rdy | last),
        .CLK_N   (ck),
        .SET_B   (preset_n),
        .RESET_B (~pd),
        .Q       (rdy),
        .Q_N     ()
    );
`else
    always_ff @(negedge ck or posedge pd or negedge preset_n) begin
        if (pd)
            rdy <= 1'b0;
        else if (!preset_n)
            rdy <= 1'b1;
        else if (last)
            rdy <= 1'b1;
    end
`endif

    // pd reaches this gate directly and rdy only through its register's
    // clear, so wake does not pulse high as pd rises. Reset also holds wake
    // low, so a pd fall under reset gives no pulse before rdy is set.
    assign wake = rst_n & ~pd & ~rdy;

    // ------------------------------------------------------------------------
    // Output register
    // ------------------------------------------------------------------------
    // tm and sel must change at ck rise and stay stable through the following
    // ck fall. The mux sits ahead of this register, whose clock arrives late
    // through the clock driver, so a change near ck fall can be half taken.
    //
    // A pd rise during ck high cuts the high phase short, and that fall must
    // not load d. pd therefore holds the register's clock high, and it
    // reaches this gate ahead of the fall because the clock driver makes ck
    // from pd. A pd fall while ck is low gives the register an extra fall,
    // which holds d because the count has just been cleared, so READY_CYCLES
    // must be at least 2.
    logic register_clock;

    assign register_clock = ck | pd;

    always_ff @(negedge register_clock or negedge rst_n) begin
        if (!rst_n)
            d <= '0;
        else if (rdy || last)
            d <= next;
    end

endmodule
