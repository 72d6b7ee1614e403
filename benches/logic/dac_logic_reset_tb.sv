// Code register reset test
`timescale 1ns / 1ps

// Every input starts unknown and reset is asserted while the clock and the
// code are still unknown. Each check counts the output bits of both
// instances that are x or z. After the release the test goes on: the outputs
// must keep the reset code until the first rising edge, then hold the codes
// that the edges load, and no output bit may be x or z at any check. Value
// errors are counted apart from unknown bits, as failures.
module dac_logic_reset_tb;

    localparam real PERIOD = 200.0;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic [9:0]  code = 10'bx;

    logic [15:1] therm;
    logic [5:0]  fine;
    logic [20:0] packed_out;

    int unknown_outputs = 0;
    int failures = 0;
    int checks = 0;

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

    // Count unknown bits, and compare with the outputs of a code
    task automatic check(string where, int value);
        logic [14:0] want_segments;
        logic [5:0]  want_fine;
        logic [41:0] every_bit;
        int unknown;
        want_segments = '0;
        for (int segment = 0; segment < value / 64; segment++) want_segments[segment] = 1'b1;
        want_fine = 6'(value % 64);
        unknown = 0;
        // Gather the bits into one vector indexed from 0 first: Icarus 13
        // reports every bit of therm[15:1] as unknown when indexed by a variable.
        every_bit = {packed_out, fine, therm};
        for (int i = 0; i < $bits(every_bit); i++) begin
            if (every_bit[i] !== 1'b0 && every_bit[i] !== 1'b1) unknown++;
        end
        checks++;
        unknown_outputs += unknown;
        if (unknown > 0) begin
            $display("logic_reset: %0d unknown output bits at %t (%s): therm %b fine %b wrapper %b",
                     unknown, $time, where, therm, fine, packed_out);
        end else if (therm !== want_segments || fine !== want_fine
                     || packed_out !== {want_fine, want_segments}) begin
            failures++;
            $display("logic_reset: wrong outputs at %t (%s): therm %b fine %b, expected code %0d",
                     $time, where, therm, fine, value);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 1);

        // assert reset with the clock and code unknown
        #20.0 rst_n = 1'b0;
        #1.0;
        check("reset asserted, clock and code unknown", 512);

        // toggle the clock under reset, the code still unknown
        #(PERIOD / 2 - 21.0) clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
        #1.0;
        check("rising edge in reset, code unknown", 512);
        #(PERIOD / 2 - 1.0) clk = 1'b0;

        // set the code, then release reset in the low phase
        code = 10'd700;
        #40.0 rst_n = 1'b1;
        #1.0;
        check("reset released", 512);

        // first edges after the release
        #(PERIOD / 2 - 41.0) clk = 1'b1;
        #1.0;
        check("first edge after the release", 700);
        #(PERIOD / 2 - 1.0) clk = 1'b0;
        code = 10'd63;
        #(PERIOD / 2) clk = 1'b1;
        #1.0;
        check("second edge after the release", 63);
        #(PERIOD / 2 - 1.0) clk = 1'b0;

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
