# Slow recovery after a strong burst

At maximum gain a -30 dBm burst of 1011 was read as 1111 at tt. `data` rose 0.20 us after the burst started and fell 0.93 us after the first one ended, so bit 2 was high over its whole middle half (1.75 to 2.25 us). At -20 dBm it fell 1.01 us after the first one.

## Cause

The stage that holds the chain after the burst is the VGA's input coupling. Node by node at -30 dBm (and -20 dBm), tt:

| Node after the first one ends (1.2 us) | Seen |
| --- | --- |
| TIA outputs | at the rails (about 20 mV and 1.5 V) until 1.22 us, back by 1.30 us, then a differential offset of -6 mV |
| VGA outputs | at the rails until 1.35 us |
| VGA input coupling, across the pair | 10 mV (12 mV), decaying with the 0.95 us of 50 pF and the 19 kohm input leg |
| VGA output | -89 mV (-106 mV) at 1.6 us, still -60 mV (-71 mV) at 2.0 us |
| envelope preamplifier outputs | -0.31 V (-0.36 V) differential at 1.6 us |
| follower gates | the same offset, passed by the 1.7 us gate coupling |

The full-wave detector reads a differential offset at the follower gates as signal, so `env` stayed above the threshold until 2.13 us (2.21 us). The envelope low-pass and the threshold were not the slow part.

The coupling takes its charge in two ways. With the op-amp at its rails, which lie 0.88 V above and 0.65 V below V_CM, the feedback string carries a net current through the capacitors every cycle. And a burst that ends at a zero crossing of the IF leaves a first-order high-pass holding about A/(w tau) of the amplitude A at its input, about 8% here. The 20 dB of gain after the coupling and the preamplifier's gain of 4 then turn a few millivolts into a detector input comparable with the signal, whose level the preamplifier has already limited.

## Fix tried, and why it was taken out

A VGA input coupling of 200 pF instead of 50 pF cuts both kinds of charge by four. On its own branch it left about 10 mV at the VGA output at 1.6 us instead of about 90 mV, and 1011 decoded at maximum gain at tt from -60 to -20 dBm, with the first fall at 1.551, 1.610 and 1.622 us (`make range` on 066c7d4). At ss_cold and -20 dBm it still fell at 1.753 us, 3 ns inside bit 2's middle half.

It was taken out again, because it broke the locked decode under mismatch. With the demodulator that decodes from rest (a 1.2 us threshold filter), `signoff run signoff/rx.toml` on d473c15 read one error in two of the three ss_cold mismatch samples: the first fall came at 1.899 us in sample 1, and at 2.149 us in sample 3, which received 1111. In sample 3, with every stage's nodes saved, the TIA output's differential offset steps by about -10 mV when the LO starts (the LO self-mixing that the mismatch leaves). The coupling passes that step to the VGA, whose output then holds about 90 mV of differential offset, still 85 mV at 2.1 us, because 200 pF on the 19 kohm input leg decays in 3.8 us. The detector reads it as signal through the zero. The same samples decode with 50 pF, where the step decays in 0.95 us (`signoff sim signoff/rx.toml decode --corner ss_cold --samples 3` on that commit with the 50 pF coupling, 0 errors in every sample). A receiver that is duty-cycled starts its LO before every burst, so a slow high-pass is no cure for overload.

Other changes were tried and dropped:

- Clamp diodes across each TIA feedback path and a back-to-back pair across the VGA outputs (lvt pfets, body at source) bounded the TIA swing and opened the VGA loop symmetrically in overload. With the 200 pF coupling they gained nothing at ss_cold (1.764 us against 1.757 us). At tt, ss_hot and ff_hot they conducted at the levels of the model bench's two-tone runs, whose third-order slopes then read 3.69, 3.38 and 2.4, so the model bench failed.
- A follower-gate coupling of 0.3 us instead of 1.7 us passed the pulse of the VGA's own recovery to the detector and did not move the fall.
- A clamp from each VGA output to its summing node kept the loop closed, and the coupling took more charge, not less.

## State

The VGA input coupling is 50 pF, as before, and the overload recovery is not mended. `make range` records what the receiver decodes now. A fix must remove the charge that the overloaded op-amps pump into the coupling without slowing the high-pass, for example an output stage that stays off its rails, or a limiter ahead of the coupling that leaves the two-tone slopes alone at the model bench's levels.

The figures above come from design-aid copies of the decode deck built by `signoff sim` (extracted core), with the burst run alone, a 40 ps step cap and `option chgtol=1e-12`, the threshold started from a replica settling run, and every stage's nodes saved, except the sign-off and `signoff sim` runs named with their commits.
