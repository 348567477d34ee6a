# Long runs of the link model

Written by `make long` (scripts/long_run.tcl): model/coiltx_model.sv in Icarus, 32767 bits of
PRBS15 at 1 Gb/s under droop_waveform.txt (tests/cases), parameters from the model bench's
runs at each corner at 1.0 V. The forwarded clock is delayed by the model's latency at the
present supply, offset by half the pulses' latency spread either way (the replica carries one
pattern, so it sits within that spread) and, as a bound, by the whole spread. The fixed clock
sits at the window's centre at 1.32 V. Pulse errors are missed or extra pulses; each inverts
the later bits.

| corner | spread (ps) | forwarded, +spread/2: bit / pulse errors | forwarded, -spread/2 | forwarded, +spread | fixed phase (ps) | fixed: pulse errors | droop tolerated by the fixed clock (mV) | energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|
| typical | 13.5 | 0 / 0 | 0 / 0 | 0 / 0 | 568.2 | 10655 | 41.2 | 0.8907 |
| slow | 16.0 | 0 / 0 | 0 / 0 | 0 / 0 | 697.8 | 10901 | 29.5 | 0.9365 |
| slow_cold | 9.3 | 0 / 0 | 0 / 0 | 0 / 0 | 658.1 | 10860 | 31.7 | 0.9405 |
| fast | 20.6 | 0 / 0 | 0 / 0 | 0 / 0 | 472.2 | 10521 | 46.9 | 0.8120 |
| fast_hot | 28.1 | 0 / 0 | 0 / 0 | 11850 / 11228 | 497.7 | 10543 | 45.8 | 0.8212 |
