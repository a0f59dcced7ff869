// Sinc3 decimator over 64 of the 400 MHz modulator stream, four bits per 100 MHz clock.

module dec_sinc3 (
    input  logic        clk,      // DCLK, 100 MHz
    input  logic        reset,    // synchronous, active high
    input  logic [3:0]  bits,     // bits[0] is the first decision of the frame
    output logic [18:0] sample,   // unsigned, 2^18 for an all-ones stream
    output logic        valid     // high for one clock per sample, 6.25 MHz
);

    localparam int WIDTH = 19;

    logic [3:0]       word;
    logic             word_valid;
    logic [3:0]       phase;
    logic             take;

    logic [WIDTH-1:0] integ1, integ2, integ3;
    logic [WIDTH-1:0] next1, next2, next3;
    logic [WIDTH-1:0] weight1, weight2, weight3;

    logic [WIDTH-1:0] comb0_last, comb1_last, comb2_last;
    logic [WIDTH-1:0] comb1, comb2, comb3;

    // INPUT REGISTER
    // The captured bits are stable only 1.25 ns either side of the DCLK edge, so they are
    // registered before any arithmetic.
    always_ff @(posedge clk) begin
        if (reset) begin
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            word       <= bits;
            word_valid <= 1'b1;
        end
    end

    // INTEGRATORS, FOUR STEPS
    // Four 400 MHz steps of the cascade a += x, b += a, c += b in closed form, so that every
    // register sees one adder tree and not four chained ones.
    assign weight1 = WIDTH'(word[0]) + WIDTH'(word[1]) + WIDTH'(word[2]) + WIDTH'(word[3]);
    assign weight2 = WIDTH'(4 * word[0]) + WIDTH'(3 * word[1]) + WIDTH'(2 * word[2]) + WIDTH'(word[3]);
    assign weight3 = WIDTH'(10 * word[0]) + WIDTH'(6 * word[1]) + WIDTH'(3 * word[2]) + WIDTH'(word[3]);

    assign next1 = integ1 + weight1;
    assign next2 = integ2 + (integ1 << 2) + weight2;
    assign next3 = integ3 + (integ2 << 2) + (integ1 << 3) + (integ1 << 1) + weight3;

    // The word held in reset is zero, so integrating it leaves the integrators at zero and they
    // need no enable.
    always_ff @(posedge clk) begin
        if (reset) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= next1;
            integ2 <= next2;
            integ3 <= next3;
        end
    end

    // DECIMATION BY 16
    always_ff @(posedge clk) begin
        if (reset) begin
            phase <= '0;
            take  <= 1'b0;
        end else begin
            phase <= phase + 4'(word_valid);
            take  <= word_valid && phase == 4'd15;
        end
    end

    // COMBS AT 6.25 MHZ
    assign comb1 = integ3 - comb0_last;
    assign comb2 = comb1 - comb1_last;
    assign comb3 = comb2 - comb2_last;

    always_ff @(posedge clk) begin
        if (reset) begin
            comb0_last <= '0;
            comb1_last <= '0;
            comb2_last <= '0;
            sample     <= '0;
            valid      <= 1'b0;
        end else begin
            if (take) begin
                comb0_last <= integ3;
                comb1_last <= comb1;
                comb2_last <= comb2;
                sample     <= comb3;
            end
            valid <= take;
        end
    end

endmodule
