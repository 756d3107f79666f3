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

## Tolerance trials on the decode deck

Copies of the decode deck's run 1 (0.7 us steady tone) and run 3 (the 4.3 us burst) at tt, extracted core, were run with other step controls, one ngspice thread each. Iteration counts are the reliable measure, because the CPU time of one deck varied by up to 30% with the machine's load.

| Setting, beside reltol 1e-3 | Run 1 iterations | VGA amplitude against reltol 1e-4 | Run 3 user CPU | First data edge against reltol 1e-4 |
|---|---|---|---|---|
| none (the deck as it is) | 1.00 | +0.71 dB | 865 s | -66 ns |
| chgtol 1e-13 | 0.84 | +0.08 dB | 744 s | -8 ns |
| trtol 20 | 0.89 | +0.05 dB | 780 s | -26 ns |
| method gear, trtol 20 | 0.95 | -0.04 dB | 868 s | -3 ns |
| step cap 40 ps, chgtol 1e-12 | 0.48 | -0.26 dB | 517 s | +37 ns |
| reltol 1e-4 | 1.50 | 0 | 1351 s | 0 |

Every setting decodes 1011 with no unsteady bit. None is in the deck yet, because the best setting within 0.1 dB (chgtol 1e-13) saves about 15%, which does not bring the sign-off within its CPU budget, and it was run at tt only. Note that the deck's reltol of 1e-3 reads the VGA amplitude of run 1 0.7 dB high, and this amplitude sets the threshold that run 3 starts from. The decode rows hold with it at every corner.

Seen in copies of the decode deck of `signoff run signoff/rx.toml` on commit 5a2fa48 (run A), in a scratch folder.
