# IF offset from unequal LO coupling

With the LO capacitors turned so that their bottom plates face lo_p and lo_n, the first extraction of the redrawn core failed the settling check of the frontend bench at tt:

```
frontend post failed: gain moved from 59.578 to 60.124 dB between two IF periods, so the output has not settled
```

The VGA output carried a differential offset of about 45 mV that decayed over microseconds. It came from a DC step at the TIA output when the LO started: LO that leaks onto com, or straight into the IF nodes, is mixed with itself into DC, and the schematic's symmetry cancels that leak while the drawing did not. A copy of the frontend bench that also saved the TIA outputs, run with `signoff sim` at tt in a scratch copy of the project, gave 6.4 mV of differential DC at the TIA output on the extracted core and 0.18 mV on the schematic. The same deck on copies of the extracted netlist with chosen wiring capacitors made equal on the p and n sides found the couplings that matter.

| Coupling, fF (p side / n side) | Pair at a fixed height | Pair centred on xcc | Gate straps equal too |
|---|---|---|---|
| lo_p, lo_n to com | 0.640 / 0.382 | 0.544 / 0.552 | 0.544 / 0.550 |
| gp, gn to out | 0.532 / 0.246 | 0.428 / 0.428 | 0.428 / 0.428 |
| gp to if_p, gn to if_n | 2.006 / 1.942 | 2.006 / 1.942 | 2.006 / 2.019 |
| TIA output offset (mV) | 6.4 | 2.5 with gate to com made equal, 0.20 with gate to IF made equal | 0.35 |

Two changes to the layout were needed:
- The switch pair is centred on the coupling capacitor, so that the upper and lower LO capacitors face its plates over the same length. The upper one had faced it over its whole side, the lower one over less than half.
- Both gate straps span the whole pair. Each had covered only its own pickups, and since the A units of ABBA ABBA sit at the ends, the gp strap was longer and ran beside more of the if_p strap than the gn strap beside if_n.

About 0.06 fF of difference between gp to if_p and gn to if_n was enough for 2 mV at the TIA output, so any change near the switch pair should be followed by the frontend bench on the extracted core.

Seen in `signoff sim signoff/rx.toml frontend --corner tt`, extracted, and in the scratch copies named above.
