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
| XCT (envelope, threshold capacitor) | 9.8 pF | 0.58 pF | Time constant about 0.9 us with the comparator input, so `thr` covers 65 to 75% of its way to the level of a long run of ones within the first bit |
| XG1 (comparator, gain-stage nfet) | 16/4 | 4/1 | Same W/L and current density as the mirror, a sixteenth of the gate, so `first` climbs back within 0.1 us |
| XC2, XC2R (envelope, second pole on env and rep) | 0.2 pF | 0.34 pF | The smaller XG1 took Miller capacitance off the comparator input; this restores the 4 MHz ripple (see the note "Envelope ripple above the plan's aim") |

The threshold is still a linear RC low-pass of the envelope, 2/3 of the way from `rep` to `env`. With a 0.9 us filter it follows the pattern more closely than before: a long run of ones takes it up to 2/3 of the envelope step and a long run of zeros back down to the no-signal level. Its settled level for 1011 is still half the step on average. The built-in decision offset is unchanged.

## Runs that show it

| Run | Corner | Commit | Result | Falls after each run of ones (us) | User CPU |
|---|---|---|---|---|---|
| `make decode8` | tt | 24b4bd4 | 10110100, bit 2 unsteady, 1 error | 0.67, 0.52, 0.47 | not recorded (23.5 min of wall time) |
| `make decode8` | tt | 975781b | 10110100, no unsteady bit, 0 errors | 0.33, 0.25, 0.29 | 14.9 min |
| `make decode8 CORNER=ss_cold` | ss_cold | 975781b | 10110100, no unsteady bit, 0 errors | 0.45, 0.32, 0.37 | 14.4 min |

The records are in runs/decode8.txt, and the edges were read from build/decode8/CORNER/spec/decode8/CORNER/decode.dat. The rises came 0.07 to 0.20 us after each burst of ones started at tt and 0.11 to 0.26 us at ss_cold, and `data` stayed low before the burst. The first fall at ss_cold leaves 0.10 us to the start of bit 2's middle half.

The locked rows on 975781b, each run with `signoff sim signoff/rx.toml BENCH --corner CORNER` on the extracted core:

| Bench | Corner | Result | CPU |
|---|---|---|---|
| decode, `--samples 0` | tt | 1011, 0 errors | 11.7 min |
| threshold, 30 samples | ss_cold | sigma 2.68 mV (2.39 mV before), trip 10.0 to 22.1 mV | 4.8 min |

## How the fix was found

A scratch deck that is not kept drove the envelope, comparator and bias blocks with a 2 MHz burst through 200 ohm a side, as in the threshold bench, and ran in about 2 s. A second scratch deck put the TIA and VGA in front, driven by an IF current across 760 ohm (the running mixer's IF resistance), and reproduced the chain's falls at tt within 0.02 us (0.69, 0.51 and 0.45 us on 24b4bd4) in about 30 s. On 24b4bd4 that deck gave three errors at ss_cold with 200 mV at the VGA output. The threshold capacitor alone (0.8 to 1.8 pF) put the first fall at ss_cold 0.37 to 0.47 us after the bit in the first deck, which the IF chain's 0.12 us takes close to or past 0.55 us, so the gain-stage nfet was made small as well. With the final sizes the first deck decoded 10110100, 1011 four times, 10000000011 and 11111111010 from rest at tt, ss_cold, ss_hot and ff_hot with 60, 200 and 600 mV at its input, but for one case that the deck alone makes: at ff_hot with 600 mV, `data` rose 0.05 us after the edge of bit 10, inside the end of bit 9's judged window, which the chain's own delay of more than 0.1 us keeps clear of. The second deck, at 1.0 uA (about 160 mV at the VGA output) at ss_cold and ss_hot and 1.23 uA (205 mV) at tt, put the first fall at 0.32, 0.42 and 0.45 us.
