`timescale 1ns / 1ps

module dec_bench;

    logic        clk = 1'b0;
    logic        reset = 1'b1;
    logic [3:0]  bits = '0;
    logic [18:0] sample;
    logic        valid;

    dec_sinc3 dut (.clk, .reset, .bits, .sample, .valid);

    always #5 clk = ~clk;

    string bits_name, expected_name, out_name;
    int    bits_file, expected_file, out_file;
    int    count, checked = 0, mismatches = 0, frames = 0;
    logic [3:0]  text;
    logic [18:0] expected;

    // CHECK EVERY OUTPUT
    // Outputs are read on the falling edge, half a clock after they change.
    always @(negedge clk) begin
        if (!reset && valid !== 1'b0) begin
            if (checked < count) begin
                if ($fscanf(expected_file, "%d", expected) != 1) begin
                    $display("error: expected file ends at sample %0d", checked);
                    $fatal(1);
                end
            end else begin
                expected = 'x;
            end
            if (valid !== 1'b1 || sample !== expected)
                mismatches++;
            $fdisplay(out_file, "%0d", sample);
            checked++;
        end
    end

    initial begin
        if (!$value$plusargs("bits=%s", bits_name) || !$value$plusargs("expected=%s", expected_name)
                || !$value$plusargs("out=%s", out_name) || !$value$plusargs("count=%d", count)) begin
            $display("error: +bits, +expected, +out and +count are needed");
            $fatal(1);
        end
        bits_file = $fopen(bits_name, "r");
        expected_file = $fopen(expected_name, "r");
        out_file = $fopen(out_name, "w");
        if (bits_file == 0 || expected_file == 0 || out_file == 0) begin
            $display("error: cannot open the bitstream, expected or output file");
            $fatal(1);
        end

        // RESET
        repeat (4) @(posedge clk);
        @(negedge clk) reset = 1'b0;

        // ONE FRAME A CLOCK
        // A line reads BIT0 first, so it lands in the most significant bit of text.
        while ($fscanf(bits_file, "%b", text) == 1) begin
            bits = {text[0], text[1], text[2], text[3]};
            frames++;
            @(negedge clk);
        end
        bits = '0;
        repeat (8) @(negedge clk);

        $fclose(out_file);
        $display("frames = %0d", frames);
        $display("checked = %0d", checked);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
