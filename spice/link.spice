* WHOLE LINK
* Transmitter on its die, the coil pair between the dies, receiver on the die above.
.subckt link din t1 t0 aux_en clk rst vcm vth dout vdd vdd_rx vss
xtx din t1 t0 aux_en coil vdd vss tx_top
xcoil vdd coil inp vcm coil_pair
xrx inp vcm vth clk rst dout vdd_rx vss rx_top
.ends link
