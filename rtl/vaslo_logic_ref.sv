// ----------------------------------------------------------------------------
// vaslo_logic_ref.sv : behavioural reference of the converter logic
// ----------------------------------------------------------------------------

module vaslo_logic_ref (
    input  logic [15:1] t,
    input  logic        tm,
    input  logic [3:0]  sel,
    input  logic        ck,
    input  logic        rst_n,
    output logic [3:0]  d
);

    function automatic logic [3:0] decode(logic [15:1] code, logic test, logic [3:0] which);
        if (!test)
            return 4'($countones(code));
        else if (which == 0)
            return 4'd0;
        else
            return {3'b000, code[which]};
    endfunction

    always @(negedge ck or negedge rst_n)
        if (!rst_n)
            d <= 4'd0;
        else
            d <= decode(t, tm, sel);

endmodule
