// PRBS7 generator, x^7 + x^6 + 1, one bit a clock.
module prbs7_gen (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic din
);

    // ENABLE SYNCHRONISER
    logic run_meta, run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_meta <= 1'b0;
            run      <= 1'b0;
        end else begin
            run_meta <= en;
            run      <= run_meta;
        end
    end

    // SHIFT REGISTER
    // The register holds the sequence inverted, so its cleared state is the all-ones seed and
    // the kit's reset-only flip-flops serve. The feedback is then an XNOR, and the output XOR
    // of the same two taps gives the next bit the right way up.
    logic [6:0] state_n;

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            state_n <= 7'b0;
            din     <= 1'b0;
        end else begin
            state_n <= {state_n[5:0], ~(state_n[6] ^ state_n[5])};
            din     <= state_n[6] ^ state_n[5];
        end
    end

endmodule
