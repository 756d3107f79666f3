# Time step collapse with a fine step cap

Two of the converged reference runs of the step trials (2 ps step cap, reltol 1e-4) stopped with ngspice's "Timestep too small" and a time step of 2.5e-24 s, at an instant where two breakpoints computed along different paths fall together:

| Bench at tt | Stopped at | Node named | Breakpoints that meet there |
|---|---|---|---|
| `frontend`, LO as two pulse sources of 20 ps edges | 0.954 us of 1.5 us | xrx.xbias.kick | the edges of lo_p and lo_n |
| `decode` run 3, lo_p the complement of lo_n, 60 ps edges | 4.000 us of 4.3 us | xrx.rf | the replica's two pattern sources, vpat and vpat2 |

The first is the collapse of the time step described in the time step collapse note, met here with the step cap alone changed. Every LO bench now builds lo_p as the complement of lo_n from one pulse source, with the parking pulse of the decode8 bench, so that both phases share one set of breakpoints. The 2 ps runs of `frontend`, `s11` and `nf` then ran to their ends at tt, and `nf` ran at tt, ss_hot and ff_hot with the adopted step settings.

In the second, vpat has a breakpoint at 4 us as the start of its second period, and vpat2 one at the end of its first pulse, 2 us + 20 ns + 1.98 us. The burst stopped at the same instant with the LO started a quarter of a period late, so the LO was not the cause, and that change was taken out again. The reference copy of the deck starts vpat2 1 ps later, which changes nothing in runs 1 and 3, where the replica is not driven, and shifts run 2's pattern by 1 ps in 50 us. The decode deck itself keeps the sources as they are, since the eight decode runs made with the 20 ps step cap ran to their ends.

The nf bench's running LO had been a behavioural trapezoid, which sets no breakpoints. With steps of up to 40 ps it read the running mixer's IF susceptance as 0.289 mS against 9 uS with a 2 ps step, and the same kind of source in the front-end deck read gains 1.1 dB apart in two consecutive IF periods. So nf uses the complement of pulse sources too.

Seen in `signoff sim signoff/rx.toml frontend --corner tt` in a scratch copy of commit 24b4bd4 with the step cap at 2 ps, and in `signoff sim signoff/rx.toml decode --corner tt --samples 0 -j 1` in copies of commits f09dea1 and 26ba09a with the step cap at 2 ps (run folder build/ref_decode), on 2026-12-23 and 24.
