* WHOLE-LINK FIXTURE
* The link with its supplies and straps, data through 50 ohm from the deck's own din_source, and
* the receiver held in precharge with rst high.
.include spice/tx_top.spice
.include spice/coil_pair.spice
.include spice/rx_top.spice
.include spice/link.spice
.include benches/common.spice
.include benches/start.spice

.param aux_on = 1

* SUPPLIES AND STRAPS
vsup vdd 0 {vdd}
vsuprx vdd_rx 0 {vdd_rx}
vstrap1 t1 0 {trim_t1 * vdd}
vstrap0 t0 0 {trim_t0 * vdd}
vauxen aux_en 0 {aux_on * vdd}

* BENCH SOURCES
rdin din_source din 50
vclk clk_source 0 0
rclk clk_source clk 50
vrst rst_source 0 {vdd_rx}
rrst rst_source rst 50
vvcm vcm 0 {vcm}
vvth vth 0 {vth}

xlink din t1 t0 aux_en clk rst vcm vth dout vdd vdd_rx 0 link
