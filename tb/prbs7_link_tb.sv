// Testbench of the PRBS7 generator and checker across the model of the coil link.
`timescale 1ps/1fs

module prbs7_link_tb #(
    parameter int    RUN_BITS   = 100000,       // clean bits after lock
    parameter int    FLIPS      = 8             // single bits flipped in the channel
);

    localparam time PERIOD     = 1000;         // 1 Gb/s
    localparam int  SAT_WIDTH  = 6;
    localparam int  SAT_TOP    = (1 << SAT_WIDTH) - 1;

    // CLOCKS AND SUPPLY
    logic clk_tx = 1'b0;
    logic clk_rx;
    real  vdd = 1.2;
    real  energy;

    always #(PERIOD / 2) clk_tx = ~clk_tx;

    initial begin
        real supply;
        if ($value$plusargs("vdd=%f", supply))
            vdd = supply;
    end

    // receive clock forwarded with the latency the model has at this supply
    real latency_ps = 0.0;

    always @(channel.latency_ps) latency_ps = channel.latency_ps;

    coiltx_forward forward (.clk_tx(clk_tx), .latency_ps(latency_ps), .clk_rx(clk_rx));

    // TRANSMITTER
    logic rst_tx_n = 1'b0;
    logic gen_en = 1'b0;
    logic din;

    prbs7_gen gen (.clk(clk_tx), .rst_n(rst_tx_n), .en(gen_en), .din(din));

    // CHANNEL
    // The bench's own faults sit between the model's output and each checker: flip inverts
    // the main checker's input for single bits, invert the small checker's input for bursts.
    logic rst_model = 1'b1;
    logic dout;
    logic flip = 1'b0;
    logic invert = 1'b0;
    logic line_main, line_small;

    coiltx_model channel (
        .din(din), .vdd(vdd), .clk_rx(clk_rx), .rst(rst_model), .dout(dout), .energy(energy));

    assign line_main  = dout ^ flip;
    assign line_small = dout ^ invert;

    // RECEIVERS
    logic                 rst_rx_n = 1'b0;
    logic                 chk_en = 1'b0;
    logic                 lock, lock_small;
    logic [15:0]          errors;
    logic [SAT_WIDTH-1:0] errors_small;

    prbs7_chk chk (
        .clk(clk_rx), .rst_n(rst_rx_n), .en(chk_en), .data(line_main),
        .lock(lock), .errors(errors));

    prbs7_chk #(.COUNT_WIDTH(SAT_WIDTH)) chk_small (
        .clk(clk_rx), .rst_n(rst_rx_n), .en(chk_en), .data(line_small),
        .lock(lock_small), .errors(errors_small));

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

    // GENERATOR AGAINST THE RECURRENCE
    // Every bit of din once running must equal the XOR of the bits six and seven clocks before.
    logic [6:0] sent;
    bit         watch_gen = 1'b0;
    int         sent_bits = 0;
    int         sent_ones = 0;
    int         sent_wrong = 0;
    bit         din_unknown = 1'b0;

    always @(negedge clk_tx) begin
        if ($isunknown(din))
            din_unknown = 1'b1;
        if (watch_gen) begin
            if (din !== (sent[5] ^ sent[6]))
                sent_wrong++;
            if (sent_bits < 127 && din === 1'b1)
                sent_ones++;
            sent_bits++;
        end
        sent = {sent[5:0], din};
    end

    // LOCK WATCH
    bit watch_lock = 1'b0;
    int lock_drops = 0;
    int error_moves = 0;

    always @(negedge clk_rx) begin
        if (watch_lock) begin
            if (lock !== 1'b1)
                lock_drops++;
            if (errors !== 16'd0)
                error_moves++;
        end
    end

    // STEPS
    task automatic rx_clocks(input int count);
        repeat (count) @(negedge clk_rx);
    endtask

    task automatic tx_clocks(input int count);
        repeat (count) @(negedge clk_tx);
    endtask

    initial begin : steps
        int waited;
        int expected;

        // Start-up: model and logic held in reset with the clocks running
        tx_clocks(6);
        @(negedge clk_rx);
        rst_model = 1'b0;
        rst_rx_n = 1'b1;
        @(negedge clk_tx);
        rst_tx_n = 1'b1;

        // Idle line: the checkers run, the generator does not
        @(negedge clk_rx);
        chk_en = 1'b1;
        rx_clocks(200);
        check("checker stays unlocked on an idle line", lock === 1'b0 && lock_small === 1'b0);
        check("checker counts nothing on an idle line", errors === 16'd0 && errors_small === '0);
        check("generator holds din at 0 while off", din === 1'b0 && !din_unknown);

        // Lock
        @(negedge clk_tx);
        gen_en = 1'b1;
        tx_clocks(20);
        watch_gen = 1'b1;
        waited = 20;
        while (lock !== 1'b1 && waited < 200) begin
            @(negedge clk_rx);
            waited++;
        end
        check($sformatf("checker locks within 200 clocks (took %0d)", waited), lock === 1'b1);
        check("small checker locks too", lock_small === 1'b1);

        // Long clean run
        watch_lock = 1'b1;
        rx_clocks(RUN_BITS);
        watch_lock = 1'b0;
        check($sformatf("lock held over %0d bits (%0d clocks without it)", RUN_BITS, lock_drops),
              lock_drops == 0);
        check($sformatf("no error counted over %0d bits (%0d clocks with a count)", RUN_BITS, error_moves),
              error_moves == 0 && errors === 16'd0);
        check($sformatf("generator follows x^7 + x^6 + 1 (%0d of %0d bits wrong)", sent_wrong, sent_bits),
              sent_wrong == 0 && sent_bits > RUN_BITS);
        check($sformatf("generator sends 64 ones in its first 127 bits (%0d)", sent_ones), sent_ones == 64);
        check("din never unknown", !din_unknown);

        // Single flipped bits: each one is checked three times, as itself and at both taps
        for (int k = 0; k < FLIPS; k++) begin
            rx_clocks(100 + 7 * k);
            flip = 1'b1;
            @(negedge clk_rx);
            flip = 1'b0;
        end
        rx_clocks(200);
        expected = 3 * FLIPS;
        check($sformatf("%0d flipped bits count %0d errors (%0d)", FLIPS, expected, errors),
              errors === 16'(expected));
        check("lock is back after the flipped bits", lock === 1'b1);
        check("small checker saw no flipped bit", errors_small === '0);

        // Bursts into the small checker: a burst of n >= 7 inverted bits counts n errors
        @(negedge clk_rx);
        invert = 1'b1;
        rx_clocks(20);
        invert = 1'b0;
        rx_clocks(100);
        check($sformatf("a 20-bit burst counts 20 errors (%0d)", errors_small), errors_small === SAT_WIDTH'(20));
        invert = 1'b1;
        rx_clocks(200);
        invert = 1'b0;
        rx_clocks(100);
        check($sformatf("count saturates at %0d (%0d)", SAT_TOP, errors_small), errors_small === SAT_WIDTH'(SAT_TOP));
        invert = 1'b1;
        rx_clocks(30);
        invert = 1'b0;
        rx_clocks(300);
        check($sformatf("count stays saturated (%0d)", errors_small), errors_small === SAT_WIDTH'(SAT_TOP));
        check("small checker locks again after the bursts", lock_small === 1'b1);
        check("main checker saw no burst", errors === 16'(expected));

        // Enable low holds the count and drops lock; enable high locks again and adds nothing
        @(negedge clk_rx);
        chk_en = 1'b0;
        rx_clocks(50);
        check("disabled checker drops lock", lock === 1'b0);
        check("disabled checker keeps its count", errors === 16'(expected) && errors_small === SAT_WIDTH'(SAT_TOP));
        chk_en = 1'b1;
        rx_clocks(100);
        check("re-enabled checker locks", lock === 1'b1);
        check("re-enabled checker adds no error", errors === 16'(expected));

        // Reset clears the count
        @(negedge clk_rx);
        rst_rx_n = 1'b0;
        rx_clocks(3);
        check("reset clears count and lock", errors === 16'd0 && errors_small === '0 && lock === 1'b0);

        $display("supply %.3f V, transmitter energy %.4g J over %0d bits", vdd, energy, sent_bits);
        $display("done: %0d checks, %0d failed", checks, failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(PERIOD * (RUN_BITS + 10000));
        $display("FAIL  watchdog: the sequence did not finish");
        $finish;
    end

endmodule
