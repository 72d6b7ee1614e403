// possum-ladder code register
module dac_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [9:0]  code,
    output logic [15:1] therm,
    output logic [5:0]  fine
);

    // decode the coarse nibble ahead of the register
    logic [3:0]  coarse;
    logic [15:1] therm_next;

    assign coarse = code[9:6];

    always_comb begin
        for (int j = 1; j <= 15; j++) begin
            therm_next[j] = (coarse >= 4'(j));
        end
    end

    // register all 21 switch bits on one edge, reset to code 512
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm <= 15'h00ff;
            fine  <= 6'd0;
        end else begin
            therm <= therm_next;
            fine  <= code[5:0];
        end
    end

endmodule
