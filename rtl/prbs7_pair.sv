// The PRBS7 generator and checker side by side, the top of the logic's flow run.
module prbs7_pair (
    // TRANSMITTING DIE
    input  logic        clk_tx,
    input  logic        rst_tx_n,
    input  logic        gen_en,
    output logic        din,

    // RECEIVING DIE
    input  logic        clk_rx,
    input  logic        rst_rx_n,
    input  logic        chk_en,
    input  logic        data,
    output logic        lock,
    output logic [15:0] errors
);

    prbs7_gen gen (.clk(clk_tx), .rst_n(rst_tx_n), .en(gen_en), .din(din));

    prbs7_chk chk (
        .clk(clk_rx), .rst_n(rst_rx_n), .en(chk_en), .data(data), .lock(lock), .errors(errors));

endmodule
