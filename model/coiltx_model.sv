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
    // From the block runs at one corner, one table a drive state: MAIN holds the supplies at which
    // the main leg drives alone, UPPER those at which the upper auxiliary leg fires with it, BOTH
    // those at which both auxiliary legs do.
    localparam int STEPS = 16;
    localparam int STATES = 3;
    localparam int MAIN = 0, UPPER = 1, BOTH = 2;
    localparam int ENERGY = 0, IDLE = 1, WIDTH = 2, IPEAK = 3, LATENCY = 4, WINDOW = 5;
    localparam int COLUMNS = 6;

    real step_vdd [0:STATES-1][0:STEPS-1];
    real tables   [0:STATES-1][0:STEPS-1][0:COLUMNS-1];
    int  step_count [0:STATES-1];
    real v_hi, v_lo;                                     // V: upper and lower leg thresholds
    real hysteresis;                                     // V
    real latency_spread;                                 // ps, pulse to pulse; the model's clocks read it
    string corner;

    // PARAMETER FILE
    initial begin : read_parameters
        string path, key;
        int channel, status, state, filled;
        real supply;
        real value [0:COLUMNS-1];
        if (!$value$plusargs("coiltx_params=%s", path))
            path = PARAM_FILE;
        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "coiltx_model: cannot open %s", path);
        for (int s = 0; s < STATES; s++)
            step_count[s] = 0;
        v_hi = -1.0;
        v_lo = -1.0;
        hysteresis = -1.0;
        latency_spread = -1.0;
        while (!$feof(channel)) begin
            status = $fscanf(channel, "%s", key);
            if (status != 1)
                break;
            if (key == "corner") begin
                status = $fscanf(channel, "%s", corner);
            end else if (key == "v_hi") begin
                status = $fscanf(channel, "%g", v_hi);
            end else if (key == "v_lo") begin
                status = $fscanf(channel, "%g", v_lo);
            end else if (key == "hysteresis") begin
                status = $fscanf(channel, "%g", hysteresis);
            end else if (key == "latency_spread") begin
                status = $fscanf(channel, "%g", latency_spread);
            end else if (key == "main" || key == "upper" || key == "both") begin
                state = (key == "both") ? BOTH : (key == "upper") ? UPPER : MAIN;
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
        filled = 0;
        for (int s = 0; s < STATES; s++)
            filled = filled + step_count[s];
        if (filled < 2 || v_hi < 0.0 || v_lo < 0.0 || hysteresis < 0.0 || latency_spread < 0.0)
            $fatal(1, "coiltx_model: %s lacks steps, v_hi, v_lo, hysteresis or latency_spread", path);
        if (v_lo > v_hi)
            $fatal(1, "coiltx_model: v_lo %.4f lies above v_hi %.4f in %s", v_lo, v_hi, path);
    end

    // Linear in supply between steps, held at the ends; a state without steps borrows the nearest
    // state that has them, the weaker one first
    function automatic real lookup(input int drive, input int column, input real supply);
        int k, s;
        real fraction;
        s = drive;
        for (int d = 1; d < STATES && step_count[s] == 0; d++)
            if (drive - d >= 0 && step_count[drive - d] > 0)
                s = drive - d;
            else if (drive + d < STATES && step_count[drive + d] > 0)
                s = drive + d;
        if (supply <= step_vdd[s][0])
            return tables[s][0][column];
        for (k = 1; k < step_count[s]; k++)
            if (supply <= step_vdd[s][k]) begin
                fraction = (supply - step_vdd[s][k-1]) / (step_vdd[s][k] - step_vdd[s][k-1]);
                return tables[s][k-1][column] + fraction * (tables[s][k][column] - tables[s][k-1][column]);
            end
        return tables[s][step_count[s]-1][column];
    endfunction

    // AUXILIARY LEGS
    // Each leg is on below its threshold less half the hysteresis and off above it plus half of it;
    // both start off
    logic upper_on, lower_on;
    int   state;
    logic aux_on;                                        // either auxiliary leg on
    initial begin
        upper_on = 1'b0;
        lower_on = 1'b0;
        state = MAIN;
        aux_on = 1'b0;
    end

    task automatic update_aux;
        if (vdd < v_hi - hysteresis / 2.0)
            upper_on = AUX_EN;
        else if (vdd > v_hi + hysteresis / 2.0)
            upper_on = 1'b0;
        if (vdd < v_lo - hysteresis / 2.0)
            lower_on = AUX_EN;
        else if (vdd > v_lo + hysteresis / 2.0)
            lower_on = 1'b0;
        state = lower_on ? BOTH : upper_on ? UPPER : MAIN;
        aux_on = upper_on | lower_on;
    endtask

    always @(vdd) update_aux();

    real latency_ps;                                     // at the present supply and leg state

    // SUPPLY ENERGY
    // E = sum over data edges of E_state(V), the table of the legs that fire, plus the idle power's integral
    real last_update;
    initial begin
        energy = 0.0;
        last_update = 0.0;
    end

    task automatic add_idle;
        energy = energy + lookup(state, IDLE, vdd) * 1e-6 * ($realtime - last_update) * 1e-12;
        last_update = $realtime;
    endtask

    always #100 begin
        add_idle();
        update_aux();
        latency_ps = lookup(state, LATENCY, vdd);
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
            energy = energy + lookup(state, ENERGY, vdd) * 1e-12;
            pulse_width_ps = lookup(state, WIDTH, vdd);
            coil_ipeak_ma = lookup(state, IPEAK, vdd);
            newest = (newest + 1) % KEPT;
            pulse_centre[newest] = $realtime + lookup(state, LATENCY, vdd);
            pulse_half[newest] = lookup(state, WINDOW, vdd) / 2.0;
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
