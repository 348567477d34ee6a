// Long PRBS15 through the link model under a supply waveform, received with a forwarded clock and a fixed-phase clock.
`timescale 1ps/1fs

module model_long;

    // RUN SETTINGS
    localparam real PERIOD = 1000.0;                     // ps, 1 Gb/s
    localparam int  FIRST_BIT = 8;                       // transmit cycles of idle before the data

    string supply_path;
    int    bit_count;
    real   mismatch_ps, fixed_ps;
    real   wave_time [$];
    real   wave_vdd [$];

    logic clk_tx = 1'b0;
    logic din = 1'b0;
    logic rst = 1'b1;
    logic clk_forwarded, clk_fixed;
    logic dout_forwarded, dout_fixed;
    real  vdd;
    real  energy_forwarded, energy_fixed;

    initial begin : settings
        int channel, status;
        real t, v;
        string line;
        if (!$value$plusargs("supply=%s", supply_path) || !$value$plusargs("bits=%d", bit_count)
            || !$value$plusargs("mismatch_ps=%g", mismatch_ps) || !$value$plusargs("fixed_ps=%g", fixed_ps))
            $fatal(1, "model_long: give +supply= +bits= +mismatch_ps= +fixed_ps=");
        channel = $fopen(supply_path, "r");
        if (channel == 0)
            $fatal(1, "model_long: cannot open %s", supply_path);
        while ($fgets(line, channel)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            status = $sscanf(line, "%g %g", t, v);
            if (status != 2)
                $fatal(1, "model_long: unreadable line in %s: %s", supply_path, line);
            if (wave_time.size() > 0 && t * 1e6 <= wave_time[$])
                $fatal(1, "model_long: times out of order in %s", supply_path);
            wave_time.push_back(t * 1e6);
            wave_vdd.push_back(v);
        end
        $fclose(channel);
        if (wave_time.size() < 1)
            $fatal(1, "model_long: no supply points in %s", supply_path);
        if (wave_time[$] < (FIRST_BIT + bit_count + 4) * PERIOD)
            $fatal(1, "model_long: %s ends before the data", supply_path);
    end

    // SUPPLY
    function automatic real supply_at(input real now);
        for (int k = 1; k < wave_time.size(); k++)
            if (now <= wave_time[k])
                return wave_vdd[k-1] + (now - wave_time[k-1]) / (wave_time[k] - wave_time[k-1]) * (wave_vdd[k] - wave_vdd[k-1]);
        return wave_vdd[$];
    endfunction

    initial begin
        #0.001;
        forever begin
            vdd = supply_at($realtime);
            #10;
        end
    end

    // TRANSMIT CLOCK AND PRBS15, x^15 + x^14 + 1
    always #(PERIOD / 2.0) clk_tx = ~clk_tx;

    logic [14:0] lfsr = 15'h7fff;
    int cycle = 0;
    logic sent [$];
    always @(posedge clk_tx) begin
        if (cycle == 3)
            rst <= 1'b0;
        if (cycle >= FIRST_BIT && cycle < FIRST_BIT + bit_count) begin
            din <= lfsr[14];
            sent.push_back(lfsr[14]);
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
        end else begin
            sent.push_back(din);
        end
        cycle <= cycle + 1;
    end

    // LINKS AND RECEIVE CLOCKS
    coiltx_model link_forwarded (.din(din), .vdd(vdd), .clk_rx(clk_forwarded), .rst(rst),
                                 .dout(dout_forwarded), .energy(energy_forwarded));
    coiltx_model link_fixed (.din(din), .vdd(vdd), .clk_rx(clk_fixed), .rst(rst),
                             .dout(dout_fixed), .energy(energy_fixed));

    real replica_delay;
    always @(clk_tx) begin
        replica_delay = link_forwarded.latency_ps + mismatch_ps;
        clk_forwarded <= #(replica_delay) clk_tx;
        clk_fixed <= #(fixed_ps) clk_tx;
    end

    // CHECKS
    // At receive clock m, dout shows transmit cycle m - 2 as read before the clock's own update.
    // A bit error is dout against the data sent; a pulse error is a wrong decision, a missed or
    // extra pulse, which inverts every later bit until the next one.
    int  bit_errors [0:1];
    int  pulse_errors [0:1];
    int  rises [0:1];
    logic previous [0:1];
    real first_error_vdd [0:1];

    task automatic check(input int clock, input logic value);
        int m;
        m = rises[clock];
        rises[clock] = m + 1;
        if (m - 2 >= FIRST_BIT && m - 2 < FIRST_BIT + bit_count) begin
            if (value !== sent[m-2])
                bit_errors[clock]++;
            if ((value ^ previous[clock]) !== (sent[m-2] ^ sent[m-3])) begin
                if (pulse_errors[clock] == 0)
                    first_error_vdd[clock] = vdd;
                pulse_errors[clock]++;
            end
        end
        previous[clock] = value;
    endtask

    initial begin
        for (int c = 0; c < 2; c++) begin
            bit_errors[c] = 0;
            pulse_errors[c] = 0;
            rises[c] = 0;
            previous[c] = 1'b0;
            first_error_vdd[c] = -1.0;
        end
    end

    always @(posedge clk_forwarded) check(0, dout_forwarded);
    always @(posedge clk_fixed) check(1, dout_fixed);

    // REPORT
    initial begin
        #((FIRST_BIT + bit_count + 4) * PERIOD);
        $display("bits = %0d", bit_count);
        $display("forwarded_bit_errors = %0d", bit_errors[0]);
        $display("forwarded_pulse_errors = %0d", pulse_errors[0]);
        $display("fixed_bit_errors = %0d", bit_errors[1]);
        $display("fixed_pulse_errors = %0d", pulse_errors[1]);
        $display("fixed_first_error_vdd = %.4f", first_error_vdd[1]);
        $display("forwarded_first_error_vdd = %.4f", first_error_vdd[0]);
        $display("energy_pj_per_bit = %.4f", energy_forwarded * 1e12 / ((FIRST_BIT + bit_count + 4) * PERIOD * 1e-3));
        $finish;
    end

endmodule
