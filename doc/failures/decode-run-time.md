# Decode run time

The locked rows run the whole-chain decode seven times in one `signoff run`: at the four corners, and in three mismatch samples at ss_cold. At about 20 minutes of CPU each with a relative tolerance of 1e-3, the decode runs alone take about 140 CPU minutes, against a budget of about 180 for the whole run.

The transient's step is set by the LO's 20 ps edges, not by the step cap or by the sources' breakpoints. Copies of the frontend deck at tt with the extracted core, run with the settings that `signoff sim` writes, gave:

| Change to the 1.5 us front-end deck | Time points | User CPU |
|---|---|---|
| none (step cap 10 ps, reltol 1e-4) | 307,810 | 6.0 min of wall time, one thread |
| step cap 20 ps | 259,358 | 6.8 min, with the machine shared |
| step cap 40 ps | 248,403 | 7.1 min, with the machine shared |

| Change to the first 0.4 us of the same deck | User CPU (s) | VGA output against reltol 1e-4, rms of the difference |
|---|---|---|
| none (reltol 1e-4) | 110 | |
| LO as a smooth tanh of a sine, with no breakpoints | 117 | |
| reltol 1e-3 | 83 | 3.9 mV of 43 mV rms |
| reltol 1e-3 and trtol 20 (ngspice's truncation-error factor, 7 by default) | 68 | 2.1 mV of 43 mV rms |

The gain read from the 1.5 us deck moved by 0.15 dB or less with either step cap.

A trtol of 20 was tried in the decode benches and taken out again. `make decode8` at tt stopped at 7.63 us of its 8.3 us with ngspice's "Timestep too small" while it was in, and stopped at the same instant when it ran again with reltol 1e-3 alone, so the setting was not the cause (see lo-edge-timestep.md). It was left out all the same, because the corner and mismatch runs of the decode had been made with reltol 1e-3 alone. The decode benches keep reltol 1e-3, set after each reset because a reset reads the netlist's options again, and each of the seven decode runs takes about 20 minutes of CPU.

Seen in copies of the frontend deck from `signoff sim signoff/rx.toml frontend --corner tt` (run folder build/ext_tt), run side by side with other work on the machine.
