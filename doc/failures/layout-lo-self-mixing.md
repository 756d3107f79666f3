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

## With the low-noise TIA

With the low-noise TIA op-amp merged, the same layout gives a larger DC step. A copy of the frontend bench with no RF tone, which also saved the TIA and IF nodes, run at tt with the settings that `signoff sim` writes, gave these averages over 50 ns:

| Time after the LO starts (us) | 0.1 | 0.2 | 0.3 | 0.5 | 0.9 |
|---|---|---|---|---|---|
| TIA output, differential, extracted core (mV) | -2.15 | -3.74 | -4.30 | -4.74 | -4.88 |
| VGA output, differential, extracted core (mV) | 11.2 | 31.5 | 36.9 | 35.6 | 25.0 |
| TIA output, differential, schematic core (mV) | -0.01 | 0.00 | 0.02 | -0.01 | 0.00 |

The IF nodes themselves move by 12 uV, so the TIA turns a DC current of about 0.25 uA from the switch pair into that offset. The VGA's input coupling passes the step and lets it decay with about 1.3 us. In the frontend bench at -80 dBm, the plain DFT over one IF period then read the 65 mV tone with a leak of the decaying offset, and the two windows of the settling check differed by 0.14 dB (66.77 and 66.63 dB).

The offset is static once the coupling has recharged, and mismatch of the switch pair gives offsets of the same kind in silicon, which the AC coupling is there to take. So the layout was left as it is, and the frontend post now fits each window with a polynomial of second order in time, the tone and its harmonics, by least squares, and takes the tone's amplitude from that fit. On the same record it reads 66.37 and 66.31 dB in the two windows. The fit has known-answer tests with a decaying offset under the tone.

Seen in `signoff sim signoff/rx.toml frontend --corner tt` (extracted, run folder build/ext_tt) and in the copy of its deck named above.
