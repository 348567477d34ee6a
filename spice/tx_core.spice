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
* Inner nets: about 0.25 fF/um of Metal1/Metal2 with fringe, plus 1 fF where a net ends on a
* strap across a multi-finger device. Hierarchical names keep the leaf schematics as drawn.
* pulse generator: a compact row of small inverters
cwire_pgc_a1 xpgc.a1 vss 2f
cwire_pgc_start xpgc.start vss 2f
cwire_pgc_wait xpgc.wait vss 2f
cwire_pgc_stop_b xpgc.stop_b vss 2f
cwire_pgc_na xpgc.na vss 1f
cwire_pgc_pc_b xpgc.pc_b vss 2f
* gate logic: latches and their chains
cwire_start_b xgate.start_b vss 2f
cwire_start xgate.start vss 4f
cwire_start_1 xgate.start_1 vss 3f
cwire_pc_b xgate.pc_b vss 2f
cwire_stop_b xgate.stop_b vss 3f
cwire_stop_stack xgate.stop_stack vss 1f
cwire_stop xgate.stop vss 3f
cwire_pr_seen_b xgate.pr_seen_b vss 2f
cwire_pr_seen xgate.pr_seen vss 1f
cwire_pr_b xgate.pr_b vss 1f
cwire_aux_block xgate.aux_block vss 4f
cwire_aux_block_stack xgate.aux_block_stack vss 1f
cwire_pr_clear_stack xgate.pr_clear_stack vss 1f
* gate logic: the chain ends cross the pulse gate, pulse_b spans the three drivers
cwire_start_2 xgate.start_2 vss 6f
cwire_stop_1 xgate.stop_1 vss 6f
cwire_pulse_b xgate.pulse_b vss 10f
cwire_pulse_stack xgate.pulse_stack vss 2f
cwire_ga_stack xgate.ga_stack vss 2f
* driver: straps between the rppd legs and their switches
cwire_sink xdrv.sink vss 4f
cwire_aux_d xdrv.aux_d vss 3f
.ends tx_core
