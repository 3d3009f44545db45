// ------------------------------------------------------------------------------
// decode_tb.sv    rail_ctrl against its decode table
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module decode_tb;

    logic        en;
    logic [4:0]  trim;
    wire         en_a;
    wire         en_n;
    wire  [31:0] sel;

    int vectors  = 0;
    int failures = 0;

    rail_ctrl dut (.en, .trim, .en_a, .en_n, .sel);

    // decode table
    function automatic logic [33:0] expected(input logic enable, input int code);
        logic [31:0] taps;
        taps = '0;
        if (enable)
            taps[code] = 1'b1;
        return {enable, ~enable, taps};
    endfunction

    task automatic check(input logic enable, input int code);
        logic [33:0] want;
        logic [33:0] got;
        en   = enable;
        trim = code[4:0];
        #5;
        want = expected(enable, code);
        got  = {en_a, en_n, sel};
        vectors++;
        for (int bit_index = 0; bit_index < 34; bit_index++) begin
            if (got[bit_index] !== want[bit_index]) begin
                failures++;
                $display("mismatch: en=%b trim=%0d output bit %0d is %b, expected %b",
                         enable, code, bit_index, got[bit_index], want[bit_index]);
            end
        end
    endtask

    initial begin
        // every code, enabled and disabled
        for (int code = 0; code < 32; code++)
            check(1'b1, code);
        for (int code = 0; code < 32; code++)
            check(1'b0, code);

        // enable toggled on each code
        for (int code = 31; code >= 0; code--) begin
            check(1'b1, code);
            check(1'b0, code);
        end

        $display("decode: vectors = %0d", vectors);
        $display("decode: failures = %0d", failures);
        $finish;
    end

endmodule
