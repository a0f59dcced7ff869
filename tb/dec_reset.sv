`timescale 1ns / 1ps

module dec_reset;

    logic        clk = 1'b0;
    logic        reset = 1'bx;
    logic [3:0]  bits = 'x;
    logic [18:0] sample;
    logic        valid;

    dec_sinc3 dut (.clk, .reset, .bits, .sample, .valid);

    always #5 clk = ~clk;

    localparam int RESET_CLOCKS = 3;
    localparam int RUN_CLOCKS = 400;

    int          cycles_checked = 0, samples_seen = 0, unknown_outputs = 0;
    logic [15:0] lfsr = 16'hace1;
    logic        checking = 1'b0;

    // COUNT UNKNOWN OUTPUT BITS
    always @(negedge clk) begin
        if (checking) begin
            foreach (sample[i])
                if ($isunknown(sample[i]))
                    unknown_outputs++;
            if ($isunknown(valid))
                unknown_outputs++;
            else if (valid)
                samples_seen++;
            cycles_checked++;
        end
    end

    initial begin
        // UNKNOWN START, THEN RESET
        // The input stays unknown through reset, so any register that takes it before the
        // reset ends is caught.
        @(negedge clk);
        reset = 1'b1;
        repeat (RESET_CLOCKS) @(negedge clk);
        reset = 1'b0;
        checking = 1'b1;

        // DEFINED INPUT, FIXED SEED
        repeat (RUN_CLOCKS) begin
            bits = lfsr[3:0];
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            @(negedge clk);
        end

        $display("cycles_checked = %0d", cycles_checked);
        $display("samples_seen = %0d", samples_seen);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
