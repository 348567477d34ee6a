* energy_both bench: energy per bit over the supply range with every driver leg firing at every pulse
* The conventional driver sized for 1.0 V: the transmitter does at every supply what it does below
* V_lo. Schematic only (signoff sim ... --schematic): it is built from tx_core's leaves, which only
* the schematic netlist holds. No row reads it; the datasheet's energy plot draws it beside the energy
* bench's two curves.
.include spice/coil_pair.spice
.include spice/rx_top.spice
.include benches/common.spice
.include benches/start.spice

* TRANSMITTER WITH THE RATIOED PULSES HELD DEAD
* tx_top and tx_core as the schematic instantiates them, except that tx_xorbuf's pr and prh inputs sit
* on vss, as when both of tx_pgr's pulses have died below V_lo: ga and gu then fire with pc at every
* supply, through their own matched buffers. tx_pgr still runs, loaded by nothing, so
* the logic is the energy bench's. (Hanging the auxiliary gate on gm instead left gm a runt of 0.74 V
* at 1.0 V: tx_xorbuf's gm buffer is sized for one leg.)
.subckt tx_both din t1 t0 aux_en coil vdd vss
xedge din trig vdd vss tx_edge
xpgc trig t1 t0 pc vdd vss tx_pgc
xpgr trig pr_unused prh_unused vdd vss tx_pgr
xgate pc vss vss aux_en gm ga gu gf vdd vss tx_xorbuf
xdrv gm ga gu gf coil vdd vss tx_drv
.ends tx_both

* the whole link with that transmitter, as spice/link.spice wires it
.subckt link_both din t1 t0 aux_en clk rst vcm vth dout vdd vdd_rx vss
xtx din t1 t0 aux_en coil vdd vss tx_both
xcoil vdd coil inp vcm coil_pair
xrx inp vcm vth clk rst dout vdd_rx vss rx_top
.ends link_both

* SUPPLIES, STRAPS AND BENCH SOURCES, as benches/fixture.spice
vsup vdd 0 {vdd}
vsuprx vdd_rx 0 {vdd_rx}
vstrap1 t1 0 {trim_t1 * vdd}
vstrap0 t0 0 {trim_t0 * vdd}
vauxen aux_en 0 {vdd}
rdin din_source din 50
vclk clk_source 0 0
rclk clk_source clk 50
vrst rst_source 0 {vdd_rx}
rrst rst_source rst 50
vvcm vcm 0 {vcm}
vvth vth 0 {vth}
xlink din t1 t0 aux_en clk rst vcm vth dout vdd vdd_rx 0 link_both

* tx_core whole, every pin on ground, so it draws nothing from vsup: signoff supplies a deck only
* the cells that it instantiates, and tx_core's schematic netlist carries the leaves of tx_both
xcore_leaves 0 0 0 0 0 0 0 tx_core

* DATA: ALTERNATING FROM 1 NS, ONE EDGE A BIT (as the energy bench)
vdin din_source 0 pwl(0 0 0.985n 0 1.015n {vdd} 1.985n {vdd} 2.015n 0 2.985n 0 3.015n {vdd}
+ 3.985n {vdd} 4.015n 0 4.985n 0 5.015n {vdd} 5.985n {vdd} 6.015n 0 6.985n 0 7.015n {vdd})

.control
save v(vdd) v(xlink.xtx.gm) v(xlink.xtx.ga) v(xlink.xtx.gf) v(xlink.coil) i(vsup) i(l.xlink.xcoil.ltx)

* FOUR WHOLE BITS IN STEADY STATE, AFTER TWO, THE SUPPLY STEPPED FROM 1.00 TO 1.32 V IN 40 MV
set energies = ( )
set extra = 0
set missing = 0
set step = 0
foreach level 1.00 1.04 1.08 1.12 1.16 1.20 1.24 1.28 1.32
  alterparam vdd = $level
  reset
  tran 1p 8n 0 5p
  let charge = 1
  meas tran charge integ i(vsup) from=3.5n to=7.5n
  if charge > 0
    echo "the supply charge has the wrong sign"
    quit 1
  end
  let energy_pj = -charge * $level / 4 * 1e12

  * coil pulses: rising crossings of a quarter of the peak inside the window
  let coil_current = i(l.xlink.xcoil.ltx)
  let peak = -1
  meas tran peak max coil_current from=3.5n to=7.5n
  if peak <= 0
    echo "no coil current at $level V"
    quit 1
  end
  let samples = length(time)
  let above = coil_current gt (0.25 * peak)
  let inside = (time gt 3.5n) * (time lt 7.5n)
  let now = above[1, samples - 1] * inside[1, samples - 1]
  let before = above[0, samples - 2]
  let crossings = floor(mean((now gt before) * now) * (samples - 1) + 0.5)
  let extra_here = crossings - 4
  if extra_here > 0
    let total = $extra + extra_here
    set extra = $&total
  end
  if extra_here < 0
    let total = $missing - extra_here
    set missing = $&total
  end

  * gate and drain waveforms at the lowest supply, for reading by hand
  if $step = 0
    wrdata energy_both_waves.txt v(xlink.xtx.gm) v(xlink.xtx.ga) v(xlink.xtx.gf) v(xlink.coil) coil_current
  end

  let coil_ipeak_ma = peak * 1000
  set energies = ( $energies $&energy_pj )
  echo "energy_both_pj_$step = $&energy_pj"
  echo "coil_ipeak_both_ma_$step = $&coil_ipeak_ma"
  let next = $step + 1
  set step = $&next
end

* RATIO
let most = 0
let least = 1e9
foreach energy $energies
  if $energy > most
    let most = $energy
  end
  if $energy < least
    let least = $energy
  end
end
let ratio_both = most / least
echo "ratio_both = $&ratio_both"
echo "extra_pulses = $extra"
echo "missing_pulses = $missing"
.endc
.end
