* RECEIVER TOP
* R_damp across the receive coil: Q about 0.5 with the latch input; R_match the same, so kickback stays common mode.
.subckt rx_top inp vcm vth clk rst dout vdd_rx vss
xrdamp inp vcm vss rppd w=2u l=0.6u b=0 m=1
xrmatch vth inn vss rppd w=2u l=0.6u b=0 m=1
xlatch inp inn clk q vdd_rx vss rx_latch
xtff q clk rst dout vdd_rx vss rx_tff
.ends rx_top
