* TRANSMITTER CORE
* Pulse generators, gate logic and drivers: the part that is drawn (layout/tx_core.tcl). This is its
* LVS schematic; the benches simulate the extracted core, whose wires are Magic's.
.subckt tx_core trig t1 t0 aux_en coil vdd vss
xpgc trig t1 t0 pc vdd vss tx_pgc
xpgr trig pr prh vdd vss tx_pgr
xgate pc pr prh aux_en gm ga gu gf vdd vss tx_xorbuf
xdrv gm ga gu gf coil vdd vss tx_drv
.ends tx_core
