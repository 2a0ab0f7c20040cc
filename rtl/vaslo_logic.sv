// ----------------------------------------------------------------------------
// vaslo_logic.sv : ones-count encoder, test mux, output register
// ----------------------------------------------------------------------------

module vaslo_logic (
    input  logic [15:1] t,
    input  logic        tm,
    input  logic [3:0]  sel,
    input  logic        ck,
    input  logic        rst_n,
    output logic [3:0]  d
);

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
    // Output register
    // ------------------------------------------------------------------------
    // tm and sel must change at ck rise and stay stable through the following
    // ck fall. The mux sits ahead of this register, whose clock arrives late
    // through the clock driver, so a change near ck fall can be half taken.
    always_ff @(negedge ck or negedge rst_n) begin
        if (!rst_n)
            d <= '0;
        else
            d <= next;
    end

endmodule
