* START-UP: LATCH PRECHARGED, CLOCK LOW, Q = 0
.ic v(xlink.xrx.xlatch.on)={vdd_rx} v(xlink.xrx.xlatch.op)={vdd_rx}
.ic v(xlink.xrx.xlatch.dn)={vdd_rx} v(xlink.xrx.xlatch.dp)={vdd_rx}
.ic v(xlink.xrx.q)=0 v(xlink.xrx.xlatch.qb)={vdd_rx} v(xlink.xrx.xtff.s)={vdd_rx}
