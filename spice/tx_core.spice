* TRANSMITTER CORE
* Pulse generators, gate logic and drivers: the part that is drawn. Until it is drawn, the wire
* loads below stand in for its routing.
.subckt tx_core trig t1 t0 aux_en coil vdd vss
xpgc trig t1 t0 pc vdd vss tx_pgc
xpgr trig pr vdd vss tx_pgr
xgate pc pr aux_en gm ga gf vdd vss tx_xorbuf
xdrv gm ga gf coil vdd vss tx_drv

* WIRE-LOAD ESTIMATES
* trig and the PG outputs run about 20 um on Metal2; the gate nets cross the driver array
cwire_trig trig vss 3f
cwire_pc pc vss 2f
cwire_pr pr vss 2f
cwire_gm gm vss 6f
cwire_ga ga vss 4f
cwire_gf gf vss 8f
* the coil net runs on top metal to the coil's pin at the core's edge
cwire_coil coil vss 30f
.ends tx_core
