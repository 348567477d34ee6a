// PRBS7 checker, x^7 + x^6 + 1, self-synchronising, with a lock flag and a saturating error count.
module prbs7_chk #(
    parameter int COUNT_WIDTH = 16,
    parameter int LOCK_RUN    = 16      // clean checks before lock
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   en,
    input  logic                   data,
    output logic                   lock,
    output logic [COUNT_WIDTH-1:0] errors
);

    // RESET AND ENABLE SYNCHRONISERS
    logic rst_meta, count_rst_n;
    logic run_meta, run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta    <= 1'b0;
            count_rst_n <= 1'b0;
            run_meta    <= 1'b0;
            run         <= 1'b0;
        end else begin
            rst_meta    <= 1'b1;
            count_rst_n <= rst_meta;
            run_meta    <= en;
            run         <= run_meta;
        end
    end

    // INPUT AND HISTORY
    logic       data_q;
    logic [6:0] history;                // history[k] is the bit k + 1 clocks before data_q
    logic       predict;                // the bit data_q will hold next clock
    logic       bad;

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            data_q  <= 1'b0;
            history <= 7'b0;
            predict <= 1'b0;
            bad     <= 1'b0;
        end else begin
            data_q  <= data;
            history <= {history[5:0], data_q};
            predict <= history[4] ^ history[5];
            bad     <= data_q ^ predict;
        end
    end

    // LINE ACTIVITY
    // An idle line (all zeros) satisfies the recurrence too. A one among the last eight bits is
    // required for a clean check, because PRBS7 never holds more than six zeros in a row.
    logic [3:0] ones_pair;
    logic [1:0] ones_quad;
    logic       active;

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            ones_pair <= 4'b0;
            ones_quad <= 2'b0;
            active    <= 1'b0;
        end else begin
            ones_pair <= {history[6] | history[5], history[4] | history[3],
                          history[2] | history[1], history[0] | data_q};
            ones_quad <= {ones_pair[3] | ones_pair[2], ones_pair[1] | ones_pair[0]};
            active    <= ones_quad[1] | ones_quad[0];
        end
    end

    // LOCK
    // clean_run[k] is high after k + 1 clean checks in a row. Counting starts at the first lock
    // and then stays armed, so the three errors that one wrong bit makes are all counted.
    logic                clean;
    logic [LOCK_RUN-1:0] clean_run;
    logic                armed;

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            clean     <= 1'b0;
            clean_run <= '0;
            armed     <= 1'b0;
        end else begin
            clean     <= active & ~bad;
            clean_run <= {clean_run[LOCK_RUN-2:0] & {(LOCK_RUN-1){clean}}, clean};
            armed     <= armed | clean_run[LOCK_RUN-1];
        end
    end

    assign lock = clean_run[LOCK_RUN-1];

    // ERROR PULSE
    logic hit;

    always_ff @(posedge clk or negedge run) begin
        if (!run)
            hit <= 1'b0;
        else
            hit <= bad & armed;
    end

    // PRESCALED COUNT
    // One toggle stage a bit with its carry registered, so each stage is one gate deep and the
    // count settles COUNT_WIDTH clocks after the last error. The count keeps its value while
    // en is low and clears only with rst_n.
    logic [COUNT_WIDTH:1]   carry;
    logic [COUNT_WIDTH-1:0] carry_in;
    logic [COUNT_WIDTH-1:0] toggle;
    logic                   saturated;

    assign carry_in = {carry[COUNT_WIDTH-1:1], hit};

    always_ff @(posedge clk or negedge count_rst_n) begin
        if (!count_rst_n) begin
            toggle    <= '0;
            carry     <= '0;
            saturated <= 1'b0;
            errors    <= '0;
        end else begin
            toggle    <= toggle ^ carry_in;
            carry     <= carry_in & toggle;
            saturated <= saturated | carry[COUNT_WIDTH];
            errors    <= toggle | {COUNT_WIDTH{saturated}};
        end
    end

endmodule
