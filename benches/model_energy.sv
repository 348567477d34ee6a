// Energy per bit of the link model over a bit sequence at a fixed supply.
`timescale 1ps/1fs

module model_energy;

    // RUN SETTINGS
    string bits_path;
    real   supply, period, start, from, to;

    logic din = 1'b0;
    logic clk_rx = 1'b0;
    logic rst = 1'b1;
    logic dout;
    real  vdd;
    real  energy;
    int   bits [$];

    coiltx_model model_on  (.din(din), .vdd(vdd), .clk_rx(clk_rx), .rst(rst), .dout(dout), .energy(energy));

    initial begin : settings
        int channel, bit_value;
        if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("vdd=%g", supply)
            || !$value$plusargs("period_ps=%g", period) || !$value$plusargs("start_ps=%g", start)
            || !$value$plusargs("from_ps=%g", from) || !$value$plusargs("to_ps=%g", to))
            $fatal(1, "model_energy: give +bits= +vdd= +period_ps= +start_ps= +from_ps= +to_ps=");
        vdd = supply;
        channel = $fopen(bits_path, "r");
        if (channel == 0)
            $fatal(1, "model_energy: cannot open %s", bits_path);
        while ($fscanf(channel, "%d", bit_value) == 1) begin
            if (bit_value != 0 && bit_value != 1)
                $fatal(1, "model_energy: bit %0d of %s is %0d", bits.size(), bits_path, bit_value);
            bits.push_back(bit_value);
        end
        $fclose(channel);
        if (bits.size() == 0)
            $fatal(1, "model_energy: no bits in %s", bits_path);
    end

    // DATA
    initial begin
        #1;
        #(start - 1);
        for (int k = 0; k < bits.size(); k++) begin
            din = (bits[k] == 1);
            #(period);
        end
    end

    // ENERGY OVER THE WINDOW
    initial begin : window
        real at_from;
        #1;
        #(from - 1);
        model_on.add_idle();
        at_from = energy;
        #(to - from);
        model_on.add_idle();
        $display("energy_j = %.6e", energy - at_from);
        $display("edges = %0d", model_on.pulses);
        $display("aux_on = %0d", model_on.aux_on);
        $display("state = %0d", model_on.state);
        $finish;
    end

endmodule
