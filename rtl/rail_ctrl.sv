// ------------------------------------------------------------------------------
// rail_ctrl.sv    enable buffering and one-hot trim decode
// ------------------------------------------------------------------------------

module rail_ctrl (
    input  logic        en,
    input  logic [4:0]  trim,
    output logic        en_a,
    output logic        en_n,
    output logic [31:0] sel
);

    assign en_a = en;
    assign en_n = ~en;

    // one tap closed while enabled, every tap open while disabled
    always_comb begin
        sel = '0;
        if (en)
            sel[trim] = 1'b1;
    end

endmodule
