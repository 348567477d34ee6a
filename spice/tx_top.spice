* TRANSMITTER
.subckt tx_top din t1 t0 aux_en coil vdd vss
xedge din trig vdd vss tx_edge
xcore trig t1 t0 aux_en coil vdd vss tx_core
.ends tx_top
