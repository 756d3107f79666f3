# Time step collapse at an LO edge

Two benches stopped with ngspice's "Timestep too small" at the end of an LO edge, with a time step of 1.25e-23 s, which is below the resolution of the time axis at those instants:

| Bench and corner | Stopped at | Node named |
|---|---|---|
| `decode8` at tt | 7.63086 us of 8.3 us | vg0#branch |
| `nf` at ss_hot, running-LO transient | 0.514171 us of 0.7 us | xbias_run.kick |
| `nf` at ff_hot, running-LO transient | 0.438084 us of 0.7 us | xbias_run.xo_cmp's inner source |

The node that ngspice names changed from one attempt to the next while the instant stayed on an LO edge, so the circuit was not the cause. Each LO phase was a pulse source, and the edges of lo_p and lo_n fall on the same instants, computed along different paths.

`decode8` ran to its end at tt once lo_p was built as the complement of lo_n from one pulse source, with a parking pulse that holds lo_p high until lo_n has fallen, so that both phases share one set of breakpoints.

`nf` did not. Copies of its deck at ss_hot and ff_hot, run with the settings that `signoff sim` writes, stopped at one of the two corners with each of these changes: the complement, Gear integration, gmin of 1e-10, a 5 ps step cap, rshunt of 1e12 ohm, the unused bias outputs tied to vdd, and the second core's bias taken from the receiver's own through a current-controlled source. The running core's LO is now a behavioural trapezoid with the same 20 ps edges, which sets no breakpoints. Its copies then ran at all four corners, and at tt the running mixer's admittance was 1.410 mS against 1.408 mS with the pulse sources.

The other benches keep their two pulse sources, since every corner of theirs ran to its end in the sign-off run.

Seen in `make decode8` and in `signoff sim signoff/rx.toml nf --corner tt,ss_cold,ss_hot,ff_hot` (run folders build/decode8 and build/lofix_nf), and in copies of those decks.
