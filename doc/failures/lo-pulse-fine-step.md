# Time step collapse with a fine step cap

The front-end deck, run with a 2 ps step cap and reltol 1e-4 as the converged reference of the step trials, stopped at 0.954 us of its 1.5 us with ngspice's "Timestep too small", a time step of 2.5e-24 s, and the node `xrx.xbias.kick` named. It still had the LO as two pulse sources of 20 ps edges. This is the collapse of the time step at an LO edge described in the time step collapse note, met here at tt with the step cap alone changed.

Every LO bench now builds lo_p as the complement of lo_n from one pulse source, with the parking pulse of the decode8 bench, so that both phases share one set of breakpoints. With it and the 60 ps edges, the 2 ps reference runs of `frontend`, `s11` and `decode` at tt ran to their ends, and `nf` ran at tt, ss_hot and ff_hot with the new step settings.

The nf bench's running LO had been a behavioural trapezoid, which sets no breakpoints. With steps of up to 40 ps it read the running mixer's IF susceptance as 0.289 mS against 9 uS with a 2 ps step, and the same kind of source in the front-end deck read gains 1.1 dB apart in two consecutive IF periods. So nf uses the complement of pulse sources too.

Seen in `signoff sim signoff/rx.toml frontend --corner tt` in a scratch copy of commit 24b4bd4 with the step cap at 2 ps (run folder build/ref_frontend), and in the trials recorded in the decode run time note.
