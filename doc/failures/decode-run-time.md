# Decode run time

The locked rows run the whole-chain decode seven times in one `signoff run`: at the four corners, and in three mismatch samples at ss_cold. With the LO's 20 ps edges, a 10 ps step cap and a relative tolerance of 1e-3, each decode took about 21 CPU minutes, and the whole CI run took 293.5 CPU minutes against a budget of 150.

Every LO bench (frontend, s11, nf, supply, decode, decode8 and the model bench's chain transient) now runs with these settings:

| Setting | Value | Before |
|---|---|---|
| LO edge, 0 to 100% | 60 ps | 20 ps |
| LO sources | lo_n a pulse source, lo_p its complement | two pulse sources (nf: behavioural trapezoids) |
| Step cap | 20 ps, and 10 ps in s11 | 10 ps |
| Charge tolerance (chgtol) | 1e-12 | 1e-14, ngspice's default |
| Relative tolerance | 1e-4, the sign-off's own, in every bench | 1e-3 in decode and decode8 |

The 60 ps edge is what a SKY130 inverter buffer makes into the switch-gate couplings through the benches' 50 ohm. The LO buffer deck (three 1.8 V inverters a phase, the last of 12 um and 28 um) gives 10-90% edges of 56 ps rising and 45 ps falling at tt with the extracted core, and 20-80% edges of 36 ps and 31 ps. A 60 ps linear ramp has 48 ps and 36 ps.

The step cap is set by the RF carrier once the edges are slower. At 2.44 GHz a 40 ps step leaves ten points a carrier period, and the trapezoid rule then reads the match's reactances a few percent off.

## Check against a converged run

Each bench was run at tt with these settings and in a copy of the project with only the step settings changed (2 ps step cap, reltol 1e-4, default chgtol). The comparison, with the commands and CPU times, is in the record of the step reference (`runs/`).

| Bench | Figure | 2 ps step | New settings | Difference |
|---|---|---|---|---|
| frontend | gain_db | 66.289 dB | 66.233 dB | -0.056 dB |
| nf | nf_db | 9.140 dB | 9.161 dB | +0.021 dB |
| s11 | s11_max_db | -16.688 dB | -16.492 dB | +0.196 dB |
| decode | VGA amplitude of run 1 | 0.196372 V | 0.197256 V | +0.039 dB |
| decode | bits | 1011 | 1011 | none |

## Trials

Front-end trials (1.5 us) at tt with reltol 1e-4 and 60 ps edges, against the 2 ps run's 66.289 dB:

| LO sources, step cap, chgtol | Time points | User CPU | Gain |
|---|---|---|---|
| complement, 2 ps, 1e-14 (reference) | 797,231 | 519 s | 66.289 dB |
| two pulse sources, 40 ps, 1e-12 | 100,155 | 93 s | 66.096 dB |
| complement, 40 ps, 1e-12 | 100,160 | 82 s | 66.096 dB |
| behavioural trapezoid, 40 ps, 1e-12 | 44,086 | 44 s | 67.850 and 66.713 dB in two IF periods |
| behavioural raised cosine (85 ps), 40 ps, 1e-12 | 42,294 | 44 s | 67.077 and 66.686 dB |
| complement, 40 ps, 1e-13 | 177,236 | 130 s | 66.695 and 66.915 dB |
| complement, 30 ps, 1e-13 | 182,809 | 141 s | 66.160 and 66.381 dB |
| complement, 20 ps, 1e-12 (adopted) | 117,030 | 83 to 102 s | 66.233 dB |

A behavioural LO sets no breakpoints, so a 40 ps step straddles its corners, and the front end's output did not settle from one IF period to the next. A charge tolerance of 1e-13 did not settle either, and took more points than 1e-12.

S11 was the figure most sensitive to the step cap (0.65 us, reference -16.688 dB):

| Step cap | Time points | User CPU | S11 max |
|---|---|---|---|
| 40 ps | 44,374 | 38 s | -15.575 dB |
| 20 ps | 50,758 | 43 s | -16.056 dB |
| 10 ps (adopted) | 91,920 | 65 to 68 s | -16.492 dB |

In nf, the behavioural trapezoid with a 40 ps cap read the running mixer's IF admittance as 1.262 mS + j0.289 mS and 9.244 dB, against 1.222 mS + j0.009 mS and 9.140 dB with a 2 ps step (either LO source). The complement of pulse sources read 1.241 mS + j0.013 mS and 9.160 dB with the same cap, and 1.241 mS + j0.018 mS and 9.161 dB with the adopted 20 ps cap.

In decode with a 40 ps cap, run 1 read 0.193553 V (-0.13 dB), and the burst decoded 1011 in 353 s of CPU.

Earlier trials on the decode deck, with 20 ps edges and against reltol 1e-4 with a 10 ps cap, found chgtol 1e-13 within 0.1 dB at 0.84 of the iterations, trtol 20 at 0.89, Gear with trtol 20 at 0.95, and a 40 ps cap with chgtol 1e-12 at 0.48 and -0.26 dB. A wider cap alone saved under 6% with 20 ps edges, because the edges' breakpoints set the step. A trtol of 20 was also tried in decode8, which then stopped with "Timestep too small" at 7.63 us, and was taken out.

## CPU

CPU of one run at tt, user time of `signoff sim` on a shared machine, and the sign-off's sum over its corners and samples:

| Bench | Before, a run | Now, at tt | Runs in the sign-off | Sign-off estimate |
|---|---|---|---|---|
| decode | 21 min | 6.7 min | 7 | 47 min |
| frontend | 7.9 min | 1.7 min | 4 | 6.8 min |
| nf | 7.6 min | 1.1 min | 4 | 4.5 min |
| s11 | 5.6 min | 1.1 min | 4, and 3 in the core's sign-off | 7.9 min |
| model | 7.8 min | 2.2 min | 4, and 4 for the planted TIA feedback fault | 17 min |
| supply | | 0.3 min | 1 | 0.3 min |
| threshold and the small benches | | | | 8 min |

That is about 92 CPU minutes against 150. The whole CI sequence (`make test`, `make extracted` and both sign-offs, at -j 2 on a machine shared with other work) took 86.8 CPU minutes and passed, with both planted faults caught. The seven decode runs took 6.4 to 7.4 minutes each (the 2 ps reference took 34 minutes at tt), so on 8 cores the sign-off should take about 12 to 15 minutes of wall time.

The slower edge and the new step move the sign-off's figures a little from run F (20 ps edges, 10 ps cap), in the CI sequence above:

| Row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain (dB), run F | 66.31 | 64.29 | 64.80 | 66.71 |
| gain (dB), 26ba09a | 66.23 | 64.20 | 64.77 | 66.66 |
| s11 (dB), run F | -15.67 | -13.88 | -13.99 | -18.55 |
| s11 (dB), 26ba09a | -16.49 | -14.30 | -14.39 | -19.80 |
| nf (dB), run F | 9.35 | 9.77 | 11.08 | 9.39 |
| nf (dB), 26ba09a | 9.16 | 9.55 | 10.87 | 9.23 |
| iip3 (dBm), run F | -30.86 | -33.30 | -29.13 | -28.96 |
| iip3 (dBm), 26ba09a | -31.28 | -33.42 | -29.33 | -28.77 |

Seen in `signoff sim signoff/rx.toml BENCH --corner tt --samples 0 -j 1` on commit f09dea1 and in copies of it (run folders build/new_BENCH and build/ref_BENCH of the scratch copies), and in the CI sequence on commit 26ba09a, on 2026-12-23 and 24, with the machine shared with other work.
