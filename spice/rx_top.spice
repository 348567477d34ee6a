* RECEIVER TOP
* R_damp across the receive coil keeps Q below 1 with the preamplifier input. R_match equals it, so
* the little kick that passes the preamplifier stays common mode.
.subckt rx_top inp vcm vth clk rst dout vdd_rx vss
xrdamp inp vcm vss rppd w=2u l=0.6u b=0 m=1
xrmatch vth inn vss rppd w=2u l=0.6u b=0 m=1
xlatch inp inn clk q vdd_rx vss rx_latch
xtff q clk rst dout vdd_rx vss rx_tff
.ends rx_top
