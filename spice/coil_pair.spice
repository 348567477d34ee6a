* COUPLED COIL PAIR
* Lumped 4 nH coils, Q = 3 at 1 GHz (8.38 ohm), k = 0.2. Dots at tx_a and rx_a, so current
* entering tx_a while it ramps up drives rx_a positive.
.subckt coil_pair tx_a tx_b rx_a rx_b
ltx tx_a tx_mid 4n
rtx tx_mid tx_b 8.38
lrx rx_a rx_mid 4n
rrx rx_mid rx_b 8.38
kpair ltx lrx 0.2
.ends coil_pair
