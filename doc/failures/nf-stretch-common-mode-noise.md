# Noise figure at ss_hot above the stretch row

The noise figure estimate at ss_hot is 11.08 dB with the drawn core (run F), against the stretch row's 10 dB. The binding row of 13 dB is met at every corner.

## Where the noise comes from

The `nf` bench at ss_hot (`signoff sim signoff/rx.toml nf --corner ss_hot` on 24b4bd4, extracted core) gives an RF noise factor of 3.35, doubled by the image band to 6.70, and an IF part of 6.12, so 12.8 in all. A copy of its IF `.noise` run with a device breakdown, with the running mixer's admittance that the run measured (1.126 mS, 12.7 uS) held fixed, splits the IF noise as follows:

| Devices of the TIA op-amp | Share of the IF noise power |
|---|---|
| input pair | 40% |
| load bias source (`xloadsource`) | 15% |
| common-mode amplifier tail (`xcmtail`) | 11% |
| fold diode and mirror | 9% |
| main tail | 6% |
| slow and fast load halves | 7% |

Flicker noise is under 2% of the total. About half of the IF noise comes from devices that only move the output common mode. They reach the differential output because the bench holds one switch on and one off, as the specification's estimate prescribes, so the two TIA inputs see different impedances to ground and the feedback resistors convert the common-mode noise into a difference current. With the LO running both inputs see the same impedance on average, so the estimate charges the receiver with noise that it does not have in use. Even with all of that noise removed the estimate would be near 9.9 dB, so the stretch row leaves no margin at ss_hot.

## Attempt

The first-stage loads are split into a fast quarter on the common-mode control and a slow three quarters behind a 0.1 MHz filter. More loop gain at 2 MHz suppresses more of the loads' own noise, so the split was tried both ways in the same noise copy:

| First-stage loads on the fast path | IF noise at the TIA input (A/rtHz) | Noise figure estimate |
|---|---|---|
| a quarter (as built) | 9.88e-12 | 11.08 dB |
| an eighth | 1.47e-11 | worse |
| a half | 8.87e-12 | 10.66 dB |

A half reaches 10.66 dB, still above 10 dB, and raises the common-mode loop gain at its crossover, whose margin is 52.6 degrees at the worst crossing today. It was not adopted.

Seen in copies of the `nf` run deck in a scratch folder, with the admittance fixed, so the estimate moves only with the IF noise.

## Fix

The TIA inputs now carry 0.87 kohm and 10 pF to ground each, added for the common-mode loop with the LO stopped (`doc/failures/tia-common-mode-loop.md`). Against that load the coupling capacitor on the held switch's side is a small difference, so the two inputs convert little of the common-mode noise. The estimate is 8.57, 8.52, 9.81 and 8.74 dB at tt, ss_cold, ss_hot and ff_hot (run I on fac1dad, extracted core), and the stretch row is met at every corner, with 0.19 dB to spare at ss_hot.

The estimate holds one switch on, as the specification prescribes, and that is where the inputs were most unequal. With the LO running, each input sees the coupling capacitor half the time, so the running mixer converted less of this noise to begin with. Part of the 1.06 dB gained at ss_hot is therefore a gain of the estimate more than of the receiver in use. No noisy transient with the LO running was made to tell how much.
