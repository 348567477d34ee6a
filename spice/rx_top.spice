* RECEIVER TOP
* R_damp across the receive coil keeps Q below 1 with the preamplifier input. R_match equals it, so
* the little kick that passes the preamplifier stays common mode.
.subckt rx_top inp vcm vth clk rst dout vdd_rx vss
xrdamp inp vcm vss rppd w=2u l=0.6u b=0 m=1
xrmatch vth inn vss rppd w=2u l=0.6u b=0 m=1
xlatch inp inn clk q vdd_rx vss rx_latch
xtff q clk rst dout vdd_rx vss rx_tff

* WIRE-LOAD ESTIMATES
* inp runs about 30 um on top metal from the coil's pin, inn about 15 um from R_match; the
* preamplifier outputs hp and hn run about 20 um on Metal2 to the latch's input pair
cwire_inp inp vss 5f
cwire_inn inn vss 3f
cwire_hp xlatch.hp vss 3f
cwire_hn xlatch.hn vss 3f
.ends rx_top
