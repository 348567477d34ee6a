// Real-number model of the coil link's analog path, from the transmitter's din to the receiver's dout.
`timescale 1ps/1fs

module coiltx_model #(
    parameter string PARAM_FILE = "model/typical.par",  // +coiltx_params=FILE overrides it
    parameter bit    AUX_EN     = 1'b1                  // 0: the main leg alone (aux_en low)
) (
    input  logic din,
    input  real  vdd,
    input  logic clk_rx,
    input  logic rst,
    output logic dout,
    output real  energy                                 // joules
);

    // TABLES AGAINST SUPPLY
    // From the block runs at one corner: state 0 holds the supplies at which the main leg drives
    // alone, state 1 those at which the auxiliary leg fires with it.
    localparam int STEPS = 16;
    localparam int ENERGY = 0, IDLE = 1, WIDTH = 2, IPEAK = 3, LATENCY = 4, WINDOW = 5;
    localparam int COLUMNS = 6;

    real step_vdd [0:1][0:STEPS-1];
    real tables   [0:1][0:STEPS-1][0:COLUMNS-1];
    int  step_count [0:1];
    real v_aux;                                          // V
    real hysteresis;                                     // V
    real latency_spread;                                 // ps, pulse to pulse; the model's clocks read it
    string corner;

    // PARAMETER FILE
    initial begin : read_parameters
        string path, key;
        int channel, status, state;
        real supply;
        real value [0:COLUMNS-1];
        if (!$value$plusargs("coiltx_params=%s", path))
            path = PARAM_FILE;
        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "coiltx_model: cannot open %s", path);
        step_count[0] = 0;
        step_count[1] = 0;
        v_aux = -1.0;
        hysteresis = -1.0;
        latency_spread = -1.0;
        while (!$feof(channel)) begin
            status = $fscanf(channel, "%s", key);
            if (status != 1)
                break;
            if (key == "corner") begin
                status = $fscanf(channel, "%s", corner);
            end else if (key == "v_aux") begin
                status = $fscanf(channel, "%g", v_aux);
            end else if (key == "hysteresis") begin
                status = $fscanf(channel, "%g", hysteresis);
            end else if (key == "latency_spread") begin
                status = $fscanf(channel, "%g", latency_spread);
            end else if (key == "main" || key == "leg") begin
                state = (key == "leg") ? 1 : 0;
                status = $fscanf(channel, "%g %g %g %g %g %g %g", supply,
                                 value[0], value[1], value[2], value[3], value[4], value[5]);
                if (status != 7)
                    $fatal(1, "coiltx_model: a short %s line in %s", key, path);
                if (step_count[state] == STEPS)
                    $fatal(1, "coiltx_model: more than %0d %s lines in %s", STEPS, key, path);
                if (step_count[state] > 0 && supply <= step_vdd[state][step_count[state]-1])
                    $fatal(1, "coiltx_model: %s lines out of supply order in %s", key, path);
                step_vdd[state][step_count[state]] = supply;
                for (int c = 0; c < COLUMNS; c++)
                    tables[state][step_count[state]][c] = value[c];
                step_count[state] = step_count[state] + 1;
            end else if (key.substr(0, 0) == "#") begin
                status = $fgets(key, channel);
            end else begin
                $fatal(1, "coiltx_model: unknown key '%s' in %s", key, path);
            end
        end
        $fclose(channel);
        if (step_count[0] + step_count[1] < 2 || v_aux < 0.0 || hysteresis < 0.0 || latency_spread < 0.0)
            $fatal(1, "coiltx_model: %s lacks steps, v_aux, hysteresis or latency_spread", path);
    end

    // Linear in supply between steps, held at the ends; a state without steps borrows the other's
    function automatic real lookup(input int state, input int column, input real supply);
        int k, s;
        real fraction;
        s = (step_count[state] > 0) ? state : 1 - state;
        if (supply <= step_vdd[s][0])
            return tables[s][0][column];
        for (k = 1; k < step_count[s]; k++)
            if (supply <= step_vdd[s][k]) begin
                fraction = (supply - step_vdd[s][k-1]) / (step_vdd[s][k] - step_vdd[s][k-1]);
                return tables[s][k-1][column] + fraction * (tables[s][k][column] - tables[s][k-1][column]);
            end
        return tables[s][step_count[s]-1][column];
    endfunction

    // AUXILIARY LEG
    // On below V_aux less half the hysteresis, off above V_aux plus half of it; it starts off
    logic aux_on;
    initial aux_on = 1'b0;

    task automatic update_aux;
        if (vdd < v_aux - hysteresis / 2.0)
            aux_on = AUX_EN;
        else if (vdd > v_aux + hysteresis / 2.0)
            aux_on = 1'b0;
    endtask

    always @(vdd) update_aux();

    real latency_ps;                                     // at the present supply and leg state

    // SUPPLY ENERGY
    // E = sum over data edges of E_main(V) + aux (E_leg(V) - E_main(V)), plus the idle power's integral
    real last_update;
    initial begin
        energy = 0.0;
        last_update = 0.0;
    end

    task automatic add_idle;
        energy = energy + lookup(aux_on, IDLE, vdd) * 1e-6 * ($realtime - last_update) * 1e-12;
        last_update = $realtime;
    endtask

    always #100 begin
        add_idle();
        update_aux();
        latency_ps = lookup(aux_on, LATENCY, vdd);
    end

    // COIL PULSE AND RECEIVED PULSE
    // Each data edge fires one coil pulse of width Tp(V) and peak I_pk(V). The receiver sees it above
    // the threshold for window(V), centred latency(V) after the edge; a late pulse may arrive after
    // the next edge, so the last few are kept.
    localparam int KEPT = 4;
    real pulse_centre [0:KEPT-1];
    real pulse_half   [0:KEPT-1];
    int  newest;
    real pulse_width_ps, coil_ipeak_ma;
    int  pulses;
    logic din_seen;

    initial begin
        for (int k = 0; k < KEPT; k++) begin
            pulse_centre[k] = -1e12;
            pulse_half[k] = 0.0;
        end
        newest = 0;
        pulses = 0;
        din_seen = 1'b0;
    end

    always @(din) begin
        if (din !== din_seen && (din === 1'b0 || din === 1'b1)) begin
            din_seen = din;
            add_idle();
            update_aux();
            energy = energy + lookup(aux_on, ENERGY, vdd) * 1e-12;
            pulse_width_ps = lookup(aux_on, WIDTH, vdd);
            coil_ipeak_ma = lookup(aux_on, IPEAK, vdd);
            newest = (newest + 1) % KEPT;
            pulse_centre[newest] = $realtime + lookup(aux_on, LATENCY, vdd);
            pulse_half[newest] = lookup(aux_on, WINDOW, vdd) / 2.0;
            pulses = pulses + 1;
        end
    end

    // LATCH AND TOGGLE FLIP-FLOP
    // The latch decides at the rising clock whether a pulse lies above the 20 mV threshold; the
    // flip-flop toggles at the next rising clock when that decision was 1.
    logic q;
    function automatic logic pulse_above_threshold(input real now);
        for (int k = 0; k < KEPT; k++)
            if (now >= pulse_centre[k] - pulse_half[k] && now <= pulse_centre[k] + pulse_half[k])
                return 1'b1;
        return 1'b0;
    endfunction

    initial begin
        q = 1'b0;
        dout = 1'b0;
    end

    always @(posedge clk_rx) begin
        if (rst) begin
            dout <= 1'b0;
            q <= pulse_above_threshold($realtime);
        end else begin
            dout <= dout ^ q;
            q <= pulse_above_threshold($realtime);
        end
    end

endmodule

// Receive clock forwarded through a replica of the transmit path: the transmit clock delayed by the
// latency that the link has at its present supply (connect the model's latency_ps), plus a fixed
// mismatch between replica and data path.
module coiltx_forward #(
    parameter real MISMATCH_PS = 0.0
) (
    input  logic clk_tx,
    input  real  latency_ps,
    output logic clk_rx
);

    initial clk_rx = 1'b0;

    always @(clk_tx)
        clk_rx <= #(latency_ps + MISMATCH_PS) clk_tx;

endmodule
