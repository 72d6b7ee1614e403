// Code register testbench
`timescale 1ns / 1ps

module dac_logic_tb;

    localparam real PERIOD = 200.0;
    localparam int RESET_CODE = 512;
    localparam int RANDOM_CYCLES = 4000;
    localparam int SHOW_LIMIT = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [9:0]  code = 10'd0;

    logic [15:1] therm;
    logic [5:0]  fine;
    logic [20:0] packed_out;

    int failures = 0;
    int checks = 0;
    int held_code = RESET_CODE;

    dac_logic dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .therm (therm),
        .fine  (fine)
    );

    dac_logic_cosim wrapper (
        .in  ({rst_n, clk, code}),
        .out (packed_out)
    );

    // Reference: a code of 64 c + f turns on the lowest c of the fifteen
    // unit segments and sets the fine ladder to f.
    function automatic logic [14:0] segments_on(int value);
        logic [14:0] pattern;
        pattern = '0;
        for (int segment = 0; segment < value / 64; segment++) begin
            pattern[segment] = 1'b1;
        end
        return pattern;
    endfunction

    function automatic logic [5:0] fine_bits(int value);
        return 6'(value % 64);
    endfunction

    // Compare both instances with the code that the register should hold
    task automatic check(string where);
        logic [14:0] want_segments;
        logic [5:0]  want_fine;
        logic [20:0] want_packed;
        want_segments = segments_on(held_code);
        want_fine = fine_bits(held_code);
        want_packed = {want_fine, want_segments};
        checks++;
        if (therm !== want_segments || fine !== want_fine || packed_out !== want_packed) begin
            failures++;
            if (failures <= SHOW_LIMIT) begin
                $display("logic_bench: mismatch at %t (%s): code %0d held, therm %b fine %b wrapper %b, expected %b %b",
                         $time, where, held_code, therm, fine, packed_out, want_segments, want_fine);
            end
        end
    endtask

    // Apply a code at the falling edge and take it on the rising edge. The
    // check just before the rising edge catches a register that passes its
    // input through.
    task automatic step(int value);
        code = 10'(value);
        #(PERIOD / 2 - 1.0);
        check("before the edge");
        #1.0 clk = 1'b1;
        if (rst_n) held_code = value;
        #1.0;
        check("after the edge");
        #(PERIOD / 2 - 1.0) clk = 1'b0;
    endtask

    // Assert reset part-way through the high phase, hold it over one rising
    // edge, and release it in the low phase, away from both clock edges
    task automatic reset_pulse(int value);
        code = 10'(value);
        #(PERIOD / 2) clk = 1'b1;
        held_code = value;
        #37.0 rst_n = 1'b0;
        held_code = RESET_CODE;
        #1.0;
        check("reset asserted");
        #(PERIOD / 2 - 38.0) clk = 1'b0;
        code = 10'(1023 - value);
        #(PERIOD / 2) clk = 1'b1;
        #1.0;
        check("rising edge in reset");
        #(PERIOD / 2 - 1.0) clk = 1'b0;
        #53.0 rst_n = 1'b1;
        #1.0;
        check("reset released");
        #(PERIOD / 2 - 54.0) clk = 1'b1;
        held_code = 1023 - value;
        #1.0;
        check("first edge after reset");
        #(PERIOD / 2 - 1.0) clk = 1'b0;
    endtask

    initial begin
        int seed;
        int value;

        $timeformat(-9, 1, " ns", 1);

        // start in reset
        #1.0 rst_n = 1'b0;
        #9.0;
        check("power-on reset");
        #(PERIOD / 2 - 10.0) rst_n = 1'b1;
        #(PERIOD / 2);

        // every code upward, then downward
        $display("logic_bench: every code upward and downward");
        for (int c = 0; c < 1024; c++) step(c);
        for (int c = 1023; c >= 0; c--) step(c);

        // reset in the middle of sequences
        $display("logic_bench: reset in the middle of a sequence");
        for (int c = 0; c < 1024; c += 73) begin
            step(c);
            step(1023 - c);
            reset_pulse(c ^ 10'h155);
            step(c);
        end

        // fixed-seed random codes with occasional resets
        $display("logic_bench: %0d random codes", RANDOM_CYCLES);
        seed = 20261221;
        for (int n = 0; n < RANDOM_CYCLES; n++) begin
            value = $unsigned($random(seed)) % 1024;
            if ($unsigned($random(seed)) % 64 == 0) begin
                reset_pulse(value);
            end else begin
                step(value);
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
