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

## Fix

The VGA input coupling is 200 pF instead of 50 pF. Both kinds of charge fall with the capacitance, so the offset that a burst leaves at the VGA output is about 10 mV at 1.6 us instead of about 90 mV. The high-pass corner at maximum gain moves from 170 kHz to 42 kHz.

Three other changes were tried and dropped:

- Clamp diodes across each TIA feedback path and a back-to-back pair across the VGA outputs (lvt pfets, body at source) bounded the TIA swing and opened the VGA loop symmetrically in overload. With the 200 pF coupling they gained nothing at ss_cold (1.764 us against 1.757 us). At tt, ss_hot and ff_hot they conducted at the levels of the model bench's two-tone runs, whose third-order slopes then read 3.69, 3.38 and 2.4, so the model bench failed.
- A follower-gate coupling of 0.3 us instead of 1.7 us passed the pulse of the VGA's own recovery to the detector and did not move the fall.
- A clamp from each VGA output to its summing node kept the loop closed, and the coupling took more charge, not less.

## Result

| Copy of the decode deck, burst run, maximum gain | Fall after the first one |
| --- | --- |
| before, tt, -30 dBm | 2.131 us |
| before, tt, -20 dBm | 2.211 us |
| after, tt, -30 dBm | 1.628 us |
| after, tt, -20 dBm | 1.623 us |
| after, ss_cold, -20 dBm | 1.757 us |

`make range` on 066c7d4 (runs/range.txt, the branch's decode deck) decodes 1011 at maximum gain at tt at -60, -40 and -20 dBm, with the first fall at 1.551, 1.610 and 1.622 us, and at the lowest gain step at tt at -50 and -20 dBm (1.468 and 1.510 us). At ss_cold and -20 dBm the fall comes at 1.753 us, 3 ns inside bit 2's middle half, and the run counts one error. This stays open. There the TIA and the VGA leave their rails 0.30 us after the burst and the envelope's own fall takes another 0.26 us. The decode deck at -70 dBm and ss_cold, with no overload, already falls at 1.707 us (`signoff sim signoff/rx.toml decode --corner ss_cold --samples 0` on fa5a9e9), so the envelope's fall at ss_cold uses most of the time before bit 2's middle half. A faster envelope fall at ss_cold, or a TIA that stays off its rails when the core's IF common mode drops about 0.18 V during a -20 dBm burst, would close it.

These figures come from design-aid copies of the decode deck built by `signoff sim` (extracted core), with the circuits of 24b4bd4 before the fix and of fa5a9e9 after it, with the burst run alone, a 40 ps step cap and `option chgtol=1e-12`, the threshold started from a replica settling run, and every stage's nodes saved. The recorded decodes at each input are in the range record (`make range`).
