// Recombination testbench against the vector file

`timescale 1ns / 1ps

module recomb_tb;

    localparam real PERIOD = 25.0;
    localparam int MAX_VECTORS = 100000;

    logic clk = 1'b0;
    logic rst_n, bypass;
    logic [7:0] t1;
    logic [3:0] t2;
    logic signed [4:0] y;

    logic pin_rst_n[MAX_VECTORS];
    logic pin_bypass[MAX_VECTORS];
    logic [7:0] pin_t1[MAX_VECTORS];
    logic [3:0] pin_t2[MAX_VECTORS];
    int expected[MAX_VECTORS];
    int count = 0;
    int failures = 0;
    bit loaded = 0;

    // Code delays after the clk fall and bypass phases after the previous rise
    real code_delay[4] = '{0.56, 1.2, 2.0, 2.63};
    real bypass_phase[5] = '{3.1, 9.7, 14.2, 20.9, 24.3};

    recomb dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Read the vectors
    initial begin
        string path, line, extra;
        int file, number, fields;
        integer rst_value, bypass_value, t1_value, t2_value, y_value;
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "recomb_tb: no +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "recomb_tb: cannot open %s", path);
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            if (line.len() < 2 || line[0] == "#") continue;
            fields = $sscanf(line, "%d %d %h %h %d %s", rst_value, bypass_value, t1_value, t2_value, y_value,
                             extra);
            if (fields != 5 || $isunknown({rst_value, bypass_value, t1_value, t2_value, y_value})
                || rst_value < 0 || rst_value > 1 || bypass_value < 0 || bypass_value > 1
                || t1_value < 0 || t1_value > 255 || t2_value < 0 || t2_value > 15
                || y_value < -16 || y_value > 15)
                $fatal(1, "recomb_tb: %s:%0d: garbled line: %s", path, number, line);
            if (count == MAX_VECTORS) $fatal(1, "recomb_tb: more than %0d vectors", MAX_VECTORS);
            pin_rst_n[count] = rst_value[0];
            pin_bypass[count] = bypass_value[0];
            pin_t1[count] = t1_value[7:0];
            pin_t2[count] = t2_value[3:0];
            expected[count] = y_value;
            count++;
        end
        $fclose(file);
        if (count == 0) $fatal(1, "recomb_tb: no vectors in %s", path);
        $display("recomb_tb: %0d vectors from %s", count, path);
        loaded = 1;
    end

    // Drive the codes and reset after each clk fall, as the quantizers do
    initial begin
        rst_n = 1'b0;
        t1 = 'x;
        t2 = 'x;
        wait (loaded);
        for (int i = 0; i < count; i++) begin
            #(i * PERIOD + code_delay[i % 4] - $realtime);
            rst_n = pin_rst_n[i];
            t1 = pin_t1[i];
            t2 = pin_t2[i];
        end
    end

    // Change bypass at rotating phases, asynchronous to clk
    initial begin
        bypass = 1'b0;
        wait (loaded);
        for (int i = 0; i < count; i++) begin
            real at;
            at = i * PERIOD - PERIOD / 2 + bypass_phase[i % 5];
            if (at > $realtime) #(at - $realtime);
            bypass = pin_bypass[i];
        end
    end

    // Check y late in each cycle, before the next codes
    initial begin
        wait (loaded);
        for (int i = 0; i < count; i++) begin
            #(i * PERIOD + PERIOD / 2 + 10.0 - $realtime);
            if ($isunknown(y) || int'(y) != expected[i]) begin
                failures++;
                $display("recomb_tb: cycle %0d: y = %0d, expected %0d", i, y, expected[i]);
            end
            if (i % 500 == 0) $display("recomb_tb: cycle %0d of %0d", i, count);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
