// ------------------------------------------------------------------------------
// reset_tb.sv    unknown outputs of rail_ctrl while en is low or open
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    // Every input is undriven at power-up, and trim stays so until the sweep
    logic        en_drive   = 1'bz;
    logic        trim_on    = 1'b0;
    logic [4:0]  trim_value = '0;
    wire         en         = en_drive;
    wire  [4:0]  trim       = trim_on ? trim_value : 5'bz;

    // The pulldown stands for the weak pull-down on en in
    // design/prompt_rail.spice. trim has no pull-down there or here.
    pulldown (en);

    wire         en_a;
    wire         en_n;
    wire  [31:0] sel;

    logic settle   = 1'b0;
    int   samples  = 0;
    int   unknowns = 0;

    rail_ctrl dut (.en, .trim, .en_a, .en_n, .sel);

    // Icarus 13 misjudges $isunknown on a concatenation of nets wider than
    // 32 bits, so the outputs are copied into one variable first.
    function automatic int unknown_bits();
        logic [33:0] outputs;
        outputs = {en_a, en_n, sel};
        return $countbits(outputs, 1'bx, 1'bz);
    endfunction

    // A sample waits for a nonblocking update, which runs only after every
    // zero-delay event of the time step, so the unknown that every net holds
    // before its first evaluation at time 0 is not counted.
    task automatic sample(input string label);
        int count;
        settle <= ~settle;
        @(settle);
        samples++;
        count = unknown_bits();
        if (count > 0) begin
            unknowns += count;
            $display("unknown: %s at %0t ps: en=%b trim=%b en_a=%b en_n=%b sel=%b",
                     label, $time, en, trim, en_a, en_n, sel);
        end
    endtask

    initial begin
        // power-up, en open
        for (int step = 0; step < 10; step++) begin
            sample("power-up, en open");
            #1;
        end

        // power-up, en driven low
        en_drive = 1'b0;
        for (int step = 0; step < 10; step++) begin
            sample("power-up, en low");
            #1;
        end

        // every mix of 0, 1, x and z on the trim bits
        trim_on = 1'b1;
        for (int pattern = 0; pattern < 1024; pattern++) begin
            for (int bit_index = 0; bit_index < 5; bit_index++)
                case ((pattern >> (2 * bit_index)) & 3)
                    0: trim_value[bit_index] = 1'b0;
                    1: trim_value[bit_index] = 1'b1;
                    2: trim_value[bit_index] = 1'bx;
                    3: trim_value[bit_index] = 1'bz;
                endcase
            #1;
            sample("trim sweep");
        end

        // en falling onto an unknown code
        trim_value = 5'bxzx1z;
        en_drive   = 1'b1;
        #1;
        en_drive   = 1'b0;
        sample("en falling");
        #1;
        sample("en falling");

        // en released from high, trim released
        en_drive = 1'b1;
        #1;
        trim_on  = 1'b0;
        en_drive = 1'bz;
        #1;
        sample("en released");

        $display("reset: samples = %0d", samples);
        $display("reset: unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
