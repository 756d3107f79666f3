# Late fall after the first one, with the threshold from rest

`make decode8` sends 10110100 with the threshold starting from its no-signal level, which is how a wake-up receiver meets every burst. The decode post judges each bit over its middle half, from 0.55 to 1.05 us after the bit starts, so `data` must settle within 0.55 us of every bit edge.

## What was seen

On 24b4bd4 at tt the run received 10110100, but bit 2 changed level inside its middle half, which counts as one error. `data` rose 0.15 to 0.22 us after each burst of ones started, but fell 0.67 us after the first one ended, 0.52 us after the second pair of ones and 0.47 us after the third one.

## Cause

Two delays added up on the first fall.

- The threshold filter's time constant was 11 us, so after one bit `thr` had climbed only about 11 mV, to 1.5 mV above `rep` at tt, against an envelope step of about 190 mV. The envelope had to decay nearly to its floor before it crossed `thr`, about 0.38 us after the bit ended.
- The comparator's node `first` sits at ground through a one. After the crossing it had to climb back to the gain stage's threshold (about 0.7 V at ss_cold) against the 64 um^2 gate of the 16/4 gain-stage nfet, with only the small differential current of the input pair near its trip point. That took a further 0.12 to 0.24 us.

Later zeros saw a higher threshold and fell sooner. The IF chain added 0.12 to 0.14 us to each fall.

## Fix

| Device | Was | Now | Why |
|---|---|---|---|
| XCT (envelope, threshold capacitor) | 9.8 pF | 0.88 pF | Time constant about 1.2 us with the comparator input, so `thr` covers about 60% of its way to the level of a long run of ones within the first bit |
| XG1 (comparator, gain-stage nfet) | 16/4 | 4/1 | Same W/L and current density as the mirror, a sixteenth of the gate, so `first` climbs back within 0.1 us |
| XC2, XC2R (envelope, second pole on env and rep) | 0.2 pF | 0.34 pF | The smaller XG1 took Miller capacitance off the comparator input; this restores the 4 MHz ripple (see the note "Envelope ripple above the plan's aim") |

The threshold is still a linear RC low-pass of the envelope, 2/3 of the way from `rep` to `env`, and the built-in decision offset is unchanged.

## Cost in sensitivity

A short threshold filter follows the pattern. In a steady 1011 its level at 0.8 of each bit, as a fraction of the one level (2/3 of the filter's state), is 0.63, 0.33, 0.47 and 0.58 with a 1.2 us filter, against 0.52, 0.49, 0.49 and 0.51 with the 11 us filter. The third one of a run and the zero meet the tightest thresholds. The receiver model assumes 0.5 for every bit, so it does not see this.

Feeding these fractions bit by bit into the model's decision functions (Rician ones, Rayleigh zeros, comparator offset of 15 mV on the worse side), with the rounded parameters that runs/model.txt prints for run F, gives the figures below. They come from a short calculation that is not kept, and its column for 0.5 differs a little from the model report because of the rounding.

| Corner | BER at -74 dBm, fraction 0.5 | 11 us filter | 1.2 us filter | 0.9 us filter |
|---|---|---|---|---|
| tt | 3.0e-12 | 2.2e-11 | 1.1e-5 | 5.7e-5 |
| ss_cold | 2.8e-11 | 1.7e-10 | 3.3e-5 | 1.5e-4 |
| ss_hot | 5.8e-8 | 1.7e-7 | 7.1e-4 | 2.0e-3 |
| ff_hot | 2.2e-10 | 1.1e-9 | 6.4e-5 | 2.5e-4 |

By the same calculation, the sensitivity for a BER of 1e-3 at ss_hot moves from -76.2 dBm with the 11 us filter to -74.1 dBm with the 1.2 us filter. A 0.9 us filter, tried first (975781b), gave more margin on the first fall but broke the 1e-3 at ss_hot, so the capacitor went up to 0.88 pF. The fractions are from a first-order filter at the plan's ratio, not from a transistor run.

A linear filter cannot both reach the burst's level in one bit and hold still over a pattern. A threshold that tracks quickly only while `data` is high and holds while it is low would keep every bit near 0.5. It needs `data` inside the envelope block, which is a port change at the receiver's top level.

## Runs that show it

| Run | Corner | Commit | Result | Falls after each run of ones (us) | User CPU |
|---|---|---|---|---|---|
| `make decode8` | tt | 24b4bd4 | 10110100, bit 2 unsteady, 1 error | 0.67, 0.52, 0.47 | not recorded (23.5 min of wall time) |
| `make decode8` | tt | 975781b (0.9 us) | 10110100, 0 errors | 0.33, 0.25, 0.29 | 14.9 min |
| `make decode8 CORNER=ss_cold` | ss_cold | 975781b (0.9 us) | 10110100, 0 errors | 0.45, 0.32, 0.37 | 14.4 min |
| `make decode8 CORNER=ss_hot` | ss_hot | e97e665 (0.9 us) | 10110100, 0 errors | 0.49, 0.35, 0.40 | 14.3 min |
| `make decode8` | tt | 18300d4 (1.2 us) | 10110100, 0 errors | 0.36, 0.25, 0.29 | 14.8 min |
| `make decode8 CORNER=ss_cold` | ss_cold | 18300d4 (1.2 us) | 10110100, 0 errors | 0.49, 0.33, 0.37 | 14.1 min |
| `make decode8 CORNER=ss_hot` | ss_hot | 934128b (1.2 us) | 10110100, 0 errors | 0.53, 0.36, 0.39 | 13.2 min |
| `make decode8` | tt | ec235bb (1.2 us, 60 ps LO edges, 20 ps step cap) | 10110100, 0 errors | 0.35, 0.25, 0.28 | 15.1 min of wall time, machine shared |
| `make decode8 CORNER=ss_cold` | ss_cold | ec235bb (the same) | 10110100, 0 errors | 0.48, 0.33, 0.37 | 15.1 min of wall time, machine shared |
| `make decode8` | tt | fac1dad (the same, with the TIA's input common-mode load) | 10110100, 0 errors | 0.36, 0.25, 0.29 | 9.8 min of wall time, machine shared |
| `make decode8 CORNER=ss_cold` | ss_cold | fac1dad (the same) | 10110100, 0 errors | 0.48, 0.33, 0.37 | 10.2 min of wall time, machine shared |

The runs on fac1dad are recorded in runs/decode8.txt, and the earlier ones are kept in this table alone. The edges were read from build/decode8/CORNER/spec/decode8/CORNER/decode.dat. With the 1.2 us filter, `data` rose 0.06 to 0.21 us after each burst of ones started at tt and 0.11 to 0.27 us at ss_cold, and stayed low before the burst. The first fall leaves 0.065 us to the start of bit 2's middle half at ss_cold and only 0.025 us at ss_hot, where the ss_hot record's commit reads dirty because runs/decode8.txt itself held uncommitted blocks when it started.

The locked rows, each run with `signoff sim signoff/rx.toml BENCH --corner CORNER` on the extracted core:

| Bench | Corner | Commit | Result | User CPU |
|---|---|---|---|---|
| decode, `--samples 0` | tt | 975781b | 1011, 0 errors | 11.7 min |
| decode, `--samples 0` | ss_cold | 975781b | 1011, 0 errors | 10.4 min |
| decode, `--samples 0` | ss_hot | 975781b | 1011, 0 errors | 10.3 min |
| decode, `--samples 3` | ss_cold | e97e665 | 1011, 0 errors in the plain run and in each of 3 samples | 45.4 min for the four |
| threshold, 30 samples | ss_cold | 975781b | sigma 2.68 mV, trip 10.0 to 22.1 mV | 4.8 min |
| threshold, 30 samples | ss_cold | 18300d4 | sigma 2.67 mV, trip 10.0 to 22.1 mV | 4.7 min |
| decode, `--samples 0` | tt | 18300d4 | 1011, 0 errors | 10.4 min |
| decode, `--samples 0` | ss_cold | 18300d4 | 1011, 0 errors | 10.1 min |
| decode, `--samples 0` | ff_hot | 1b50ff4 | 1011, 0 errors | 11.2 min |
| decode, `--samples 3` | ss_cold | 2a1dc3e | 1011, 0 errors in the plain run and in each of 3 samples | 42.7 min for the four |

Before the change the threshold spread at ss_cold was 2.39 mV. Commits 975781b and e97e665 hold the same circuit (a 0.9 us filter), and so do 18300d4 and every later commit (a 1.2 us filter). The decode at ss_hot has not been run with the 1.2 us filter.

## How the fix was found

A scratch deck that is not kept drove the envelope, comparator and bias blocks with a 2 MHz burst through 200 ohm a side, as in the threshold bench, and ran in about 2 s. A second scratch deck put the TIA and VGA in front, driven by an IF current across 760 ohm (the running mixer's IF resistance), and reproduced the chain's falls at tt within 0.02 us (0.69, 0.51 and 0.45 us on 24b4bd4) in about 30 s. It reads the first fall 0.03 to 0.04 us early at ss_cold and ss_hot. On 24b4bd4 it gave three errors at ss_cold with 200 mV at the VGA output.

The threshold capacitor alone (0.8 to 1.8 pF) put the first fall at ss_cold 0.37 to 0.47 us after the bit in the first deck, which the IF chain's 0.12 us takes close to or past 0.55 us, so the gain-stage nfet was made small as well. With the final sizes the second deck, at 1.0 uA (about 160 mV at the VGA output) at ss_cold and ss_hot and 1.23 uA (205 mV) at tt, put the first fall at 0.34, 0.45 and 0.49 us. The first deck decoded 10110100, 1011 four times, 10000000011 and 11111111010 from rest at tt, ss_cold, ss_hot and ff_hot with 60, 200 and 600 mV at its input, except at tt and ff_hot with 600 mV, where `data` rose 0.05 us after the edge of bit 10 of 10000000011, inside the end of bit 9's judged window. That case comes from the deck alone, because the chain's own delay of more than 0.1 us keeps the rise clear of it.
