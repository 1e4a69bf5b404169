// Recombination of the stage codes

module recomb (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              bypass,
    input  logic        [7:0] t1,
    input  logic        [3:0] t2,
    output logic signed [4:0] y
);

    logic [7:0] flash_q;
    logic [3:0] quant2_q;
    logic bypass_meta, bypass_q, bypass_last;
    logic signed [3:0] k1, k1_d1, k1_d2;
    logic signed [2:0] k2;
    logic [1:0] hold;
    logic changed;

    // Count the thermometer bits
    function automatic logic [3:0] ones(input logic [7:0] bits);
        ones = '0;
        for (int i = 0; i < 8; i++) ones += 4'(bits[i]);
    endfunction

    // Decode both stages, with the flash code zero in bypass
    always_comb begin
        k1 = bypass_q ? 4'sd0 : signed'(ones(flash_q) - 4'd4);
        k2 = 3'(signed'(ones({4'b0, quant2_q}) - 4'd2));
        changed = bypass_q != bypass_last;
    end

    // Sample the codes mid-window and synchronise bypass
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            flash_q <= 8'b0000_1111;
            quant2_q <= 4'b0011;
            bypass_meta <= 1'b0;
            bypass_q <= 1'b0;
            bypass_last <= 1'b0;
        end else begin
            flash_q <= t1;
            quant2_q <= t2;
            bypass_meta <= bypass;
            bypass_q <= bypass_meta;
            bypass_last <= bypass_q;
        end
    end

    // Delay the flash code and add the second stage
    // The output stays zero for three edges after reset (the sample taken in reset and the two that
    // lack a delayed flash code) and for the two samples after every change of bypass_q, whose delayed
    // flash code was taken in the other mode.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            k1_d1 <= '0;
            k1_d2 <= '0;
            hold <= 2'd3;
            y <= '0;
        end else begin
            k1_d1 <= k1;
            k1_d2 <= k1_d1;
            hold <= hold > 2'd1 ? hold - 2'd1 : {1'b0, changed};
            y <= (hold != 2'd0 || changed) ? 5'sd0 : 5'(2 * k1_d2) + 5'(k2);
        end
    end

endmodule
