* BENCH SETTINGS SHARED BY EVERY LINK DECK
* default pulse-width trim (t1 t0 = 0 1); the trim pins are static straps
.param trim = 1
.param trim_t1 = {floor(trim / 2)}
.param trim_t0 = {trim - 2 * floor(trim / 2)}
* receiver common mode and the 20 mV threshold, both from the bench
.param vcm = {0.8 * vdd_rx}
.param vth = {vcm + 0.02}
