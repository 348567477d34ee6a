// Reset test of the PRBS7 generator and checker, looped back without the channel.
`timescale 1ps/1fs

module prbs7_reset_tb;

    localparam time PERIOD = 1000;

    // CLOCK AND DEVICES
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        gen_en = 1'bx;
    logic        chk_en = 1'bx;
    logic        data_in = 1'bx;
    logic        loop_back = 1'b0;
    logic        din, lock;
    logic [15:0] errors;
    logic        data;

    always #(PERIOD / 2) clk = ~clk;

    assign data = loop_back ? din : data_in;

    prbs7_gen gen (.clk(clk), .rst_n(rst_n), .en(gen_en), .din(din));
    prbs7_chk chk (.clk(clk), .rst_n(rst_n), .en(chk_en), .data(data), .lock(lock), .errors(errors));

    // UNKNOWN OUTPUTS
    // Every output is sampled at both clock edges from the first edge after reset is applied;
    // each sample with an x or z bit is one unknown.
    bit watch = 1'b0;
    int unknowns = 0;
    int samples = 0;

    task automatic sample(input string edge_name);
        samples++;
        if ($isunknown(din)) begin
            unknowns++;
            $display("UNKNOWN  din = %b at %t (%s edge)", din, $realtime, edge_name);
        end
        if ($isunknown(lock)) begin
            unknowns++;
            $display("UNKNOWN  lock = %b at %t (%s edge)", lock, $realtime, edge_name);
        end
        if ($isunknown(errors)) begin
            unknowns++;
            $display("UNKNOWN  errors = %b at %t (%s edge)", errors, $realtime, edge_name);
        end
    endtask

    always @(posedge clk) if (watch) #1 sample("rising");
    always @(negedge clk) if (watch) #1 sample("falling");

    // RESULTS
    initial $timeformat(-9, 3, " ns", 0);

    int checks = 0;
    int failures = 0;

    task automatic check(input string name, input bit condition);
        checks++;
        if (condition) begin
            $display("PASS  %s", name);
        end else begin
            failures++;
            $display("FAIL  %s (at %t)", name, $realtime);
        end
    endtask

    // STEPS
    initial begin : steps
        int waited;

        // Reset from power-up with every input unknown
        @(posedge clk);
        watch = 1'b1;
        repeat (4) @(negedge clk);
        check("reset clears din, lock and errors", din === 1'b0 && lock === 1'b0 && errors === 16'd0);

        // Released but disabled: data stays unknown and must not get in
        gen_en = 1'b0;
        chk_en = 1'b0;
        rst_n = 1'b1;
        repeat (20) @(negedge clk);
        check("disabled after reset, outputs stay cleared", din === 1'b0 && lock === 1'b0 && errors === 16'd0);

        // Enabled and looped back
        loop_back = 1'b1;
        chk_en = 1'b1;
        gen_en = 1'b1;
        waited = 0;
        while (lock !== 1'b1 && waited < 100) begin
            @(negedge clk);
            waited++;
        end
        check($sformatf("loop back locks (took %0d clocks)", waited), lock === 1'b1);
        repeat (500) @(negedge clk);
        check("loop back counts no error", lock === 1'b1 && errors === 16'd0);

        // Errors, then reset applied between clock edges
        loop_back = 1'b0;
        data_in = 1'b1;
        repeat (40) @(negedge clk);
        check("a stuck line counts errors", errors !== 16'd0 && !$isunknown(errors));
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check("reset clears at once, without a clock", din === 1'b0 && lock === 1'b0 && errors === 16'd0);
        repeat (4) @(negedge clk);
        check("outputs stay cleared in reset", din === 1'b0 && lock === 1'b0 && errors === 16'd0);

        // Second release, enabled throughout
        data_in = 1'bx;
        loop_back = 1'b1;
        rst_n = 1'b1;
        repeat (100) @(negedge clk);
        check("locks again after the second reset", lock === 1'b1 && errors === 16'd0);

        watch = 1'b0;
        $display("%0d samples, %0d unknown", samples, unknowns);
        $display("done: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
