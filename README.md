# fukuro-rx

fukuro-rx is a 2.44 GHz low-IF OOK wake-up receiver IP for the always-on path of a sensor-node radio on SKY130 (sky130A). It is designed at transistor level in ngspice. The antenna pin drives a series L-C match into a current-reuse resistive-feedback LNTA, whose output current a single-balanced passive mixer commutates into a fully differential TIA. An AC-coupled VGA with static gain pins follows, and a full-wave envelope detector and comparator, whose threshold is a low-pass copy of the envelope, turn the 1 Mb/s OOK burst into bits. The RF core (the LNTA with its bias replica and servo, the switch pair and their capacitors and resistors) is drawn, and every row is judged with that core extracted; the IF chain is simulated from its schematic with wire-load estimates.

```
 rf_in --L1(Q=12)--C1--+--[LNTA nfet/pfet, R_F]--Cc--[switch pair]==[TIA]==Cin--[VGA]==[envelope]--[comparator]-- data
                       |                               lo_p lo_n            gain1 gain0    |   thr (low-pass copy)
                  pfet gate bias (replica servo)                                          
 bias: constant-gm reference with start-up, V_CM = 0.37 vdd     drawn core: C1, LNTA, replica and servo, Cc, switch pair
```

RF is 2.440 GHz, the LO 2.438 GHz (low side, from the chip or the bench), IF 2 MHz. Supply is 1.62 to 1.98 V, temperature -40 to 85 C.

## Results

Every row of the specification is judged with the core drawn and extracted: Magic's netlist of the core, with the parallel fingers of each transistor merged, in place of its schematic. The IF chain is simulated from its schematic with wire-load estimates. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors at their slow and fast corners. Each cell below gives the schematic figure, then the extracted one.

<!-- results table from scripts/datasheet.py -->

| Row | Limit | tt (sch / ext) | ss_cold (sch / ext) | ss_hot (sch / ext) | ff_hot (sch / ext) |
|---|---|---|---|---|---|
| Conversion gain at maximum gain, antenna pin to VGA differential output | at least 60 dB | 67.39 / 66.31 | 65.75 / 64.29 | 66.35 / 64.80 | 67.41 / 66.71 |
| S11, worst from 2.400 to 2.4835 GHz | at most -10 dB | -11.06 / -15.67 | -14.54 / -13.88 | -14.23 / -13.99 | -9.326 / -18.55 |
| Noise figure estimate: LNTA .noise at RF, IF .noise with the switches held, Friis through 2/pi, image band counted | at most 13 dB (stretch at most 10 dB) | 8.524 / 9.351 | 8.677 / 9.771 | 9.938 / 11.08 | 8.756 / 9.387 |
| Supply current, LO running | at most 3 mA at tt | 2.396 / 2.396 | - / - | - / - | - / - |
| Bit errors of the whole chain on a -70 dBm OOK pattern 1011, threshold settled | 0 | - / 0 | - / 0 | - / 0 | - / 0 |
| Comparator threshold referred to the VGA output, 1 sigma of 30 mismatch samples, untrimmed (3 sigma at most 15 mV) | at most 5 mV at ss_cold | - | 2.387 | - | - |
| Model bit error rate at -74 dBm, this corner's gain and noise figure, threshold offset 15 mV | at most 0.001 | - | - | - | - |
| Bit errors of the whole chain on a -70 dBm 1011 at 1.62 V, three fixed-seed mismatch samples | 0 at ss_cold | - / - | - / 0 | - / - | - / - |
| Model conversion gain against the transistor front-end, magnitude of the difference | at most 1.5 dB | - | - | - | - |
| LNTA two-port stability factor mu (Edwards-Sinsky), least from 0.1 to 10 GHz | at least 1 | 1.158 / 1.092 | 1.120 / 1.071 | 1.108 / 1.062 | 1.270 / 1.161 |
| TIA differential loop phase margin | at least 45 deg | 62.71 | 62.98 | 62.37 | 61.98 |
| TIA common-mode loop phase margin | at least 45 deg | 61.31 | 59.33 | 61.91 | 63.30 |
| VGA differential loop phase margin, worst gain step | at least 45 deg | 79.02 | 83.38 | 81.04 | 74.41 |
| VGA common-mode loop phase margin, worst gain step | at least 45 deg | 70.76 | 72.53 | 72.39 | 68.93 |
| LNTA bias servo loop phase margin | at least 45 deg | 111.8 | 113.1 | 112.3 | 110.0 |
| Bias start-up from a dead supply, time to settle within 5% after the supply reaches 90% | at most 10 us | 6.436 / 6.438 | 7.558 / 7.553 | 7.466 / 7.460 | 5.557 / 5.559 |
| Model in-band IIP3, tones at fLO+5 and fLO+8 MHz, stretch | at least -30 dBm (stretch) | - | - | - | - |

<!-- end of results table -->

The figures come from these runs, all of 2026-12-23:
- Run A, extracted: `signoff run signoff/core.toml` on commit 2a768f7 (SIGNOFF PASS) and `signoff run signoff/rx.toml` on commit 5a2fa48, which has the same core. Its `nf` runs at ss_hot and ff_hot stopped with ngspice's "Timestep too small" at an LO edge (`doc/failures/lo-edge-timestep.md`).
- Run C, extracted: `signoff sim signoff/rx.toml nf --corner tt,ss_cold,ss_hot,ff_hot` on commit 90685ea, after the `nf` bench's running LO became a behavioural trapezoid. The noise figures in the table come from it. It reads the running mixer's IF impedance as 709, 867, 888 and 618 ohm at tt, ss_cold, ss_hot and ff_hot.
- Run S, schematic: `signoff sim signoff/rx.toml frontend s11 nf lnta_stability supply startup --schematic --samples 0` on the benches of run A, with the `nf` bench's earlier pulse-source LO, which ran to its end at every corner on the schematic. The decode was not run on the schematic with the present circuit. The loop, threshold and servo benches hold no drawn part, so one figure stands for both.

The drawn core costs 0.7 to 1.5 dB of gain and 0.6 to 1.1 dB of noise figure, mostly through the wiring capacitance on the LNTA output (`doc/failures/extracted-lnta-gain.md`). The input match was set with that wiring and the MIM bottom plates in place, so the schematic alone reads S11 of -9.3 dB at ff_hot, where the drawn core reads -18.5 dB. The noise figure meets the limit everywhere, but at ss_hot it is 0.08 dB above the 11 dB design target that the BER row at -74 dBm needs, and it misses the 10 dB stretch row there. Both stand in `signoff/pending`.

Further runs, each recorded in `runs/` with its command:
- `make crossings` (runs/crossings.txt): each block's shortest bench at ss, 1.62 V, -40 C and 85 C with low resistors and capacitors; ff at 1.62 V, 85 C low; ff at 1.98 V, -40 C high; and sf and fs at 1.62 V, -40 C and 85 C for the op-amps, the comparator and the front end. Every row holds there. The least figures are a gain of 63.7 dB (fs, 85 C), mu of 1.052 (ss, 85 C, low), an S11 of -13.0 dB (ff, -40 C, high), a noise figure of 9.86 dB (ff, 1.62 V, 85 C, low), TIA margins of 59.1 and 52.6 degrees, and a start-up of 7.67 us.
- `make mismatch` (runs/mismatch.txt): 30 fixed-seed mismatch samples at tt with the drawn core. The gain is 66.40 dB with a sigma of 0.42 dB (mean less 3 sigma 65.15 dB), mu is 1.091 with a sigma of 0.0024 (mean less 3 sigma 1.084), and the core current is 1.42 mA with a sigma of 0.10 mA.
- `make decode8` (runs/decode8.txt): 10110100 with the threshold starting from rest, at tt. It receives 10110100, but the first zero changes level inside its middle half, which counts as one error (`doc/failures/decode8-first-zero.md`, listed in `signoff/pending`).

What is not met or not built is listed in `signoff/pending`. The S11 of every corner and the decoded burst at tt (run A) are plotted in `doc/plots/s11.png` and `doc/plots/decode_tt.png`, which `doc/plots/make_plots.py` generates from the run folders, and the drawn core in `doc/plots/core_layout.png`, which `doc/plots/core_layout.py` draws from the GDS.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| rf_in | input | 50 ohm | antenna pin, matched through the 7.6 nH coil and the series capacitor |
| lo_p, lo_n | input | 0 to vdd, 50 % duty | differential LO at 2.438 GHz, AC-coupled onto the switch gates; both must be high while the LO is stopped |
| gain1, gain0 | input | CMOS, static | VGA step, 11 is maximum gain (about 20, 14, 8 and 2 dB) |
| data | output | CMOS | demodulated bits, unclocked |
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | substrate and ground |

The coil is a lumped model with a Q of 12 at 2.44 GHz (`circuit/coil.sp`) and sits outside the drawn core.

## Set-up and use

You need ngspice 45, Magic and Netgen, KLayout's Python module, the sky130A PDK under `$PDK_ROOT`, Python 3 and `signoff`, the sign-off command installed on this machine. `signoff run` judges every row of the specification at every corner, and the drawn core's DRC, LVS and extraction; only a last line of SIGNOFF PASS is signed off. Rows that are not met or not built yet are listed, with their figures and reasons, in `signoff/pending`, which CI prints.

On a fresh machine, these commands do all the set-up. The first draws and extracts the core, which every simulation of the receiver needs (every target that simulates does so first, in a few seconds), and runs the whole receiver at the typical corner, printing the bits sent and received; the second runs the tests of the measurement code:

```
python3 -m pip install -r requirements.txt && make typical
python3 -m pip install -r requirements.txt && make test
```

| Target | What it does |
|---|---|
| `make extracted` | draws the core (`layout/core.py`, GDS under `build/gds`), extracts it through `signoff extract` and merges its parallel fingers into `build/extracted/core_merged.spice`; run it after every change to the layout |
| `make layout` | the above, then DRC, LVS and extraction through `signoff`, the layout picture, and `s11` and `frontend` at tt on the extracted core |
| `make typical` | decode of a -70 dBm 1011 burst at tt through `signoff sim`, printing each run's progress and the bits |
| `make corners` | the same decode at tt, ss_cold, ss_hot and ff_hot, recorded in `runs/corners.txt`, failures too |
| `make mc VDD=1.62 SEED=7` | the same decode over fixed-seed mismatch samples, recorded in `runs/mc.txt` |
| `make mismatch` | `frontend` and `lnta_stability` at tt over 30 fixed-seed mismatch samples, with mean and 3 sigma, recorded in `runs/mismatch.txt` |
| `make crossings` | each block's shortest bench at the corner crossings, from a scratch copy, recorded in `runs/crossings.txt` |
| `make decode8` | 10110100 with the threshold starting from rest, recorded in `runs/decode8.txt` |
| `make detector` | detector output against amplitude at ss_cold |
| `make signoff` | `signoff run signoff/rx.toml`, every row at every corner |
| `make record NAME=A KIND=extracted FOLDER=build/signoff/rx COMMAND="signoff run signoff/rx.toml"` | copies the run's `spec/values.csv` to `runs/values/A.csv` and puts its line, with its kind (schematic, extracted or model), command, commit and date, last in `runs/values/runs.csv`, where a later run's figures replace an earlier one's; `COMMIT=` gives the commit of an earlier run |
| `make datasheet` | writes `doc/datasheet.md` and the table of results above from the records under `runs/` alone, and writes nothing if a record is missing or garbled |
| `make plots EXT=... SCH=... MODEL=... LABEL_EXT=... LABEL_SCH=... LABEL_MODEL=...` | draws the plots in `doc/plots` from those run folders and the records, each titled with the label of its run; `PLOTS="s11 nf"` draws some of them |
| `make test` | pytest on the measurement code in `fukuro/` and the finger merge in `layout/` |

`.ci/run` on a clean clone of commit 5f14499 with an empty HOME (run B, 2026-12-23, alone on 8 cores) took 36.8 minutes of wall time and 246 minutes of CPU, and ended with SIGNOFF PASS for the core and SIGNOFF OPEN for the receiver. Of that CPU time, the seven decode runs (four corners and three mismatch samples at ss_cold) took 144 minutes, 19.3 to 22.2 minutes each, `frontend` 35, `nf` 31, `s11` 16, `threshold` 6, and the core's sign-off 8. These are the user and system times of the ngspice processes, sampled from /proc every 5 s. The whole run is over the CPU budget of about 180 minutes, so a 2-core machine would need about 125 minutes, above CI's 120; this stands in `signoff/pending`. A whole-chain decode takes about 20 minutes of CPU at one corner, so `make corners` is best left running.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block, and the top cell `fukuro_rx` with the coil and the wire-load estimates of the IF chain |
| `layout/` | `core.py`, the `klayout.db` script that draws the core, and `merge_fingers.py`, which merges the parallel fingers of Magic's extraction |
| `bench/` | plain ngspice testbenches, one for each row |
| `fukuro/` | measurement code: tone amplitude by DFT over whole periods and by a fit over a decaying offset, S11 and mu through scikit-rf, the running mixer's IF impedance and the noise figure's Friis combination, bit decisions over each bit's middle half |
| `scripts/` | `crossings.sh` (crossing runs from a scratch copy), `follow.py` (progress of long runs), `sample_stats.py` (mean and spread of mismatch samples) |
| `tests/` | pytest tests, and the planted faults under `tests/faults/` that `signoff` applies to a copy |
| `signoff/` | the sign-off configurations of the receiver and the core, the copies of the locked limits, and the pending list |
| `doc/` | the design review table, notes on design failures met on the way, and the plots with their generators |
| `runs/` | recorded results of the long make targets |

## Measurement conventions

Conversion gain is the VGA's differential output at the IF over the voltage at a matched 50 ohm antenna pin (half the source EMF), from a -80 dBm transient. The tone is taken over two consecutive IF periods from 0.5 us, which must agree within 0.1 dB; each window is fitted by least squares with the tone, its harmonics and a second-order trend, because the LO's start leaves a decaying offset at the VGA output with the drawn core (see `doc/failures/layout-lo-self-mixing.md`).

S11 comes from nine tones with the LO running, taken as incident and reflected waves by DFT.

The noise figure is an estimate, because ngspice has no periodic noise analysis. The LNTA's noise comes from `.noise` at RF with one switch held, doubled for the image band; the IF chain's from `.noise` at 2 MHz with the running mixer's IF impedance placed, noiseless, across the TIA inputs; the two combine through the mixer's 2/pi conversion. The `nf` bench measures that impedance at its own corner, with a second core in the same deck whose LO runs and whose IF ports are driven with 2 mV differential at 2 MHz, and its post prints it. With the switches held, the TIA inputs see only the coupling capacitor, about 20 kohm at 2 MHz, and the estimate reads about 11 dB better than the running mixer does (schematic, first-cut TIA, in `doc/failures/nf-held-switch.md`).

Supply current is a transient average with the LO running.

The LNTA's stability factor mu is taken from 0.1 to 10 GHz on the whole extracted core with its LO pins quiet, port 2 at the LNTA output. The servo's loop gain (`servo_loop`) is opened by Tian's method between the replica and the servo. That needs a probe inside the core, which its flat extraction does not offer, so this bench alone places the core's schematic parts, with wiring estimates on the core's nets and the MIM bottom plates on its ports.

The TIA has its own low-noise op-amp (`circuit/tia_opamp.sp`), a two-stage fully differential Miller amplifier like the VGA's (`circuit/opamp.sp`): an lvt pfet input pair of 800 um at 150 uA a side, first-stage nfet loads degenerated by 1.15 kohm, so that they add about a third to the pair's noise and no flicker, and Miller capacitors set for a gain near 160 at 2 MHz, which by the op-amp's hand design leaves the TIA input near 120 ohm, a figure not measured by any run here, against the running mixer's 709 ohm at tt (run C, extracted).

While the LO is stopped, both lo_p and lo_n must be held high. The switch gates are AC-coupled, so a stopped LO with one phase high and the other low charges the two couplings to opposite levels, and the start of the LO then unbalances the switches for about 0.1 us and sends a false one to `data`. With both phases high the start is common mode, `data` stays low, and a burst can follow 0.2 us after the LO starts. The decode benches start the burst then, and count as an error any one before the burst and any change of level inside a bit's middle half.
