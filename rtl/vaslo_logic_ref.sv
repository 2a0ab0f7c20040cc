// ----------------------------------------------------------------------------
// vaslo_logic_ref.sv : behavioural reference of the converter logic
// ----------------------------------------------------------------------------

module vaslo_logic_ref #(
    parameter int READY_CYCLES = 10
) (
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

    function automatic logic [3:0] decode(logic [15:1] code, logic test, logic [3:0] which);
        if (!test)
            return 4'($countones(code));
        else if (which == 0)
            return 4'd0;
        else
            return {3'b000, code[which]};
    endfunction

    // ------------------------------------------------------------------------
    // Power-down and reset levels
    // ------------------------------------------------------------------------
    int falls;

    always @(pd or rst_n) begin
        if (pd) begin
            falls = 0;
            rdy <= 1'b0;
        end else if (!rst_n) begin
            rdy <= 1'b1;
        end
        if (!rst_n)
            d <= 4'd0;
    end

    // ------------------------------------------------------------------------
    // Falls of ck
    // ------------------------------------------------------------------------
    // A fall seen with pd high is the one that pd itself made, and it is
    // neither counted nor taken.
    always @(negedge ck)
        if (!pd && rst_n) begin
            if (!rdy)
                falls++;
            if (rdy || falls >= READY_CYCLES) begin
                rdy <= 1'b1;
                d   <= decode(t, tm, sel);
            end
        end

    assign wake = !pd && !rdy;

endmodule
