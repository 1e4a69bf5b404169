// Recombination reset test

`timescale 1ns / 1ps

module recomb_reset_tb;

    localparam real PERIOD = 25.0;
    localparam int CYCLES = 200;

    logic clk = 1'b0;
    logic rst_n, bypass;
    logic [7:0] t1;
    logic [3:0] t2;
    logic signed [4:0] y;
    integer seed = 7;
    int x_outputs = 0;
    int checked = 0;
    bit counting = 0;

    recomb dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Hold reset with every other pin unknown, then drive random codes
    // Bypass is set around the second reset and before the third, so the synchroniser leaves reset in
    // both states.
    initial begin
        {t1, t2, bypass} = 'x;
        rst_n = 1'b0;
        for (int i = 0; i < CYCLES; i++) begin
            #(i * PERIOD + 1.5 - $realtime);
            if (i == 1) counting = 1;
            rst_n = !(i < 3 || (i >= 80 && i < 82) || i == 140);
            if (rst_n) begin
                t1 = 8'($random(seed));
                t2 = 4'($random(seed));
                bypass = (i >= 60 && i < 110) || i >= 138;
            end else begin
                {t1, t2, bypass} = 'x;
            end
        end
    end

    // Count unknown output bits in every cycle after the first reset edge
    initial begin
        wait (counting);
        while (checked < CYCLES - 2) begin
            #(PERIOD);
            for (int bit_index = 0; bit_index < 5; bit_index++)
                if ($isunknown(y[bit_index])) x_outputs++;
            checked++;
        end
        $display("recomb_reset_tb: %0d cycles checked", checked);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
