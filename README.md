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
| Model bit error rate at -74 dBm, this corner's gain and noise figure, threshold offset 15 mV | at most 0.001 | 2.014e-12 | 1.828e-11 | 3.879e-08 | 1.441e-10 |
| Bit errors of the whole chain on a -70 dBm 1011 at 1.62 V, three fixed-seed mismatch samples | 0 at ss_cold | - / - | - / 0 | - / - | - / - |
| Model conversion gain against the transistor front-end, magnitude of the difference | at most 1.5 dB | 0.3958 | 0.3608 | 0.02484 | 0.2659 |
| LNTA two-port stability factor mu (Edwards-Sinsky), least from 0.1 to 10 GHz | at least 1 | 1.158 / 1.092 | 1.120 / 1.071 | 1.108 / 1.062 | 1.270 / 1.161 |
| TIA differential loop phase margin | at least 45 deg | 62.71 | 62.98 | 62.37 | 61.98 |
| TIA common-mode loop phase margin | at least 45 deg | 61.31 | 59.33 | 61.91 | 63.30 |
| VGA differential loop phase margin, worst gain step | at least 45 deg | 79.02 | 83.38 | 81.04 | 74.41 |
| VGA common-mode loop phase margin, worst gain step | at least 45 deg | 70.76 | 72.53 | 72.39 | 68.93 |
| LNTA bias servo loop phase margin | at least 45 deg | 111.8 | 113.1 | 112.3 | 110.0 |
| Bias start-up from a dead supply, time to settle within 5% after the supply reaches 90% | at most 10 us | 6.436 / 6.438 | 7.558 / 7.553 | 7.466 / 7.460 | 5.557 / 5.559 |
| Model in-band IIP3, tones at fLO+5 and fLO+8 MHz, stretch | at least -30 dBm (stretch) | -30.86 | -33.30 | -29.13 | -28.96 |

<!-- end of results table -->

The figures come from these runs, both of 2026-12-23, recorded under `runs/values/`:
- Run F, extracted: `signoff run signoff/rx.toml` on commit 29833e8, which ended with SIGNOFF PASS (every row met, both planted faults caught). The core's own sign-off, `signoff run signoff/core.toml`, passed on commit 2a768f7, whose layout is the same.
- Run S, schematic: `signoff sim signoff/rx.toml frontend s11 nf lnta_stability supply startup --schematic --samples 0` on commit 5a2fa48, with the `nf` bench's earlier pulse-source LO, which ran to its end at every corner on the schematic. The decode was not run on the schematic with the present circuit. The loop, threshold and servo benches hold no drawn part, so one figure stands for both.

The drawn core costs 0.7 to 1.5 dB of gain and 0.6 to 1.1 dB of noise figure, mostly through the wiring capacitance on the LNTA output (`doc/failures/extracted-lnta-gain.md`). The input match was set with that wiring and the MIM bottom plates in place, so the schematic alone reads S11 of -9.3 dB at ff_hot, where the drawn core reads -18.5 dB. The noise figure meets the limit everywhere. At ss_hot it is 11.08 dB, above the 11 dB design target that was set so that the BER row holds at -74 dBm, and it misses the 10 dB stretch row there. The model's BER at -74 dBm is 3.9e-8 at that corner, so the BER row holds with margin.

Further runs, each recorded in `runs/` with its command:
- `make crossings` (runs/crossings.txt): each block's shortest bench at ss, 1.62 V, -40 C and 85 C with low resistors and capacitors; ff at 1.62 V, 85 C low; ff at 1.98 V, -40 C high; and sf and fs at 1.62 V, -40 C and 85 C for the op-amps, the comparator and the front end. Every row holds there. The least figures are a gain of 63.7 dB (fs, 85 C), mu of 1.052 (ss, 85 C, low), an S11 of -13.0 dB (ff, -40 C, high), a noise figure of 9.86 dB (ff, 1.62 V, 85 C, low), TIA margins of 59.1 and 52.6 degrees, and a start-up of 7.67 us.
- `make mismatch` (runs/mismatch.txt): 30 fixed-seed mismatch samples at tt with the drawn core. The gain is 66.40 dB with a sigma of 0.42 dB (mean less 3 sigma 65.15 dB), mu is 1.091 with a sigma of 0.0024 (mean less 3 sigma 1.084), and the core current is 1.42 mA with a sigma of 0.10 mA.
- `make decode8` (runs/decode8.txt): 10110100 with the threshold starting from rest, at tt. It receives 10110100, but the first zero changes level inside its middle half, which counts as one error (`doc/failures/decode8-first-zero.md`, listed in `signoff/pending`).

What is not met is listed in `signoff/pending`. `doc/datasheet.md` collects every figure with its run, and its plots (`doc/plots/`) are drawn from the folders of runs F and S by `make plots`, except the drawn core, which `doc/plots/core_layout.py` draws from the GDS.

## Receiver model

The Python model (`fukuro/model.py`) holds the receiver as a cascade of its blocks and gives the bit error rate of the envelope decision, the sensitivity and its yield, and the in-band IIP3. Its parameters are fitted at each corner by the `model` bench (`fukuro/model_bench.py`), which writes its own decks around the sign-off tool's header and netlist, so that the same extracted core and corner models serve both. The decks are in `bench/model/`:

| Deck | Run | Parameters |
|---|---|---|
| `chain.sp` | receiver transient to the VGA output, 0.9 us, LO running, -80 dBm tone, 1 uA difference current injected at 4 MHz between the core and the TIA | transistor conversion gain, running mixer's IF admittance, Norton transconductance of the front end |
| `small_signal.sp` | AC and `.noise` with one switch held and the mixer's admittance placed, as in the `nf` bench; AC of the IF chain at each gain step | RF and IF noise, IF response, noise bandwidth |
| `two_tone.sp` | TIA and VGA with tones at 5 and 8 MHz at three levels | third-order intercepts at the TIA and VGA outputs |
| `rf_compression.sp` | core with one switch held, RF tone at four levels | third-order intercept of the LNTA at the pin |
| `bench/threshold.sp` | the threshold ramp of the `threshold` bench | trip amplitude of the demodulator |

The model's equations are these:
- Conversion gain is the Norton transconductance times the IF chain's transimpedance at 2 MHz with the mixer's admittance across its input. The bench prints its difference from the transistor gain of the same transient as `gain_error_db`.
- The noise figure combines two Friis stages, the LNTA and mixer (image band counted, 2/pi conversion) and the IF chain, from the same `.noise` runs as the `nf` bench but with the admittance that this bench measures with the TIA in place.
- The output noise is sigma^2 = F k T0 R G^2 B_n, with the noise figure taken as flat over the IF noise bandwidth B_n of the simulated IF response. A tone of available power P gives an output amplitude A = G sqrt(2 P R).
- The threshold sits at A/2 + d + offset. Here A/2 is two thirds of the 1011 pattern's mean envelope, and d is the built-in decision offset, one third of the trip amplitude of a steady tone. Ones are Rician and zeros Rayleigh, equally likely. `ber_m74` is the worse of a +15 mV and a -15 mV comparator offset at -74 dBm.
- The intercept adds each block's third-order product in magnitude, referred to the pin through the gains at 5, 8 and 2 MHz: 1/A^2 = sum of g(5)^2 g(8) / (g(2) A_k^2).

The model, fitted at each corner in run F (runs/model.txt, written from run F's folders by `python3 -m fukuro.model_report`), gives these figures:

| Corner | Gain, model / transistors (dB) | Mixer IF impedance (ohm) | NF (dB) | B_n (MHz) | Trip (mV) | IIP3 (dBm) | Sensitivity at 1e-3 (dBm) | BER at -74 dBm |
|---|---|---|---|---|---|---|---|---|
| tt | 65.89 / 66.29 | 886 | 9.04 | 4.84 | 29.2 | -30.9 | -77.75 | 2.0e-12 |
| ss_cold | 64.33 / 63.97 | 1040 | 9.52 | 4.52 | 19.6 | -33.3 | -77.46 | 1.8e-11 |
| ss_hot | 64.56 / 64.53 | 1099 | 10.79 | 4.54 | 27.7 | -29.1 | -76.48 | 3.9e-8 |
| ff_hot | 66.99 / 66.72 | 788 | 9.05 | 5.60 | 42.5 | -29.0 | -77.31 | 1.4e-10 |

Over the four corners and 1000 comparator offsets drawn with a sigma of 5 mV (seed 7), every draw meets a BER of 1e-3 at -74 dBm. The IIP3 stretch row is missed at tt and ss_cold, where the TIA and VGA outputs carry the 5 and 8 MHz tones with little filtering. The planted fault `tia_feedback_half` draws the TIA feedback resistors at half their length. In run F it fails the `ber` row, with `ber_m74` at 1.2e-3 (tt), 1.8e-3 (ss_cold), 1.9e-2 (ss_hot) and 7.5e-3 (ff_hot).

The model assumes a linear envelope detector and a memoryless cubic in each block, and reads the mixer's admittance at 4 MHz, where the same window holds the tone's response and the injection's. The core's IF impedance is flat there, because the ports see the LNTA through the switches. The bench reads 886 ohm at tt with the TIA attached, where the `nf` bench reads 709 ohm with its ports held by sources at 0.37 vdd. The model's noise figure is therefore 0.3 dB lower than the `nf` bench's.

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
| `make smoke` | `frontend` and `startup` at tt, a quick check before the long runs |
| `make typical` | decode of a -70 dBm 1011 burst at tt through `signoff sim`, printing each run's progress and the bits |
| `make corners` | the same decode at tt, ss_cold, ss_hot and ff_hot, recorded in `runs/corners.txt`, failures too |
| `make mc VDD=1.62 SEED=7` | the same decode over fixed-seed mismatch samples, recorded in `runs/mc.txt` |
| `make mismatch` | `frontend` and `lnta_stability` at tt over 30 fixed-seed mismatch samples, with mean and 3 sigma, recorded in `runs/mismatch.txt` |
| `make crossings` | each block's shortest bench at the corner crossings, from a scratch copy, recorded in `runs/crossings.txt` |
| `make decode8` | 10110100 with the threshold starting from rest, recorded in `runs/decode8.txt` |
| `make model` | the model bench at the four corners, then BER against input power from -90 to -60 dBm, the sensitivity and its yield, recorded in `runs/model.txt` and `runs/model_ber.csv` |
| `make detector` | detector output against amplitude at ss_cold |
| `make signoff` | `signoff run signoff/rx.toml`, every row at every corner |
| `make record NAME=A KIND=extracted FOLDER=build/signoff/rx COMMAND="signoff run signoff/rx.toml"` | copies the run's `spec/values.csv` to `runs/values/A.csv` and puts its line, with its kind (schematic, extracted or model), command, commit and date, last in `runs/values/runs.csv`, where a later run's figures replace an earlier one's; `COMMIT=` gives the commit of an earlier run |
| `make datasheet` | writes `doc/datasheet.md` and the table of results above from the records under `runs/` alone, and writes nothing if a record is missing or garbled |
| `make plots EXT=... SCH=... MODEL=... LABEL_EXT=... LABEL_SCH=... LABEL_MODEL=...` | draws the plots in `doc/plots` from those run folders and the records, each titled with the label of its run; `PLOTS="s11 nf"` draws some of them |
| `make test` | pytest on the measurement code in `fukuro/` and the finger merge in `layout/` |

Run F (`signoff run signoff/rx.toml` on commit 29833e8, 8 cores, shared for its first 15 minutes with two other ngspice runs) took 48 minutes of wall time and 279 minutes of ngspice CPU. Of that, the seven decode runs (four corners and three mismatch samples at ss_cold) took 141 minutes, about 20 each, `frontend` 30, `nf` 29, the `model` bench 27 and its planted fault 29, `s11` 14 and `threshold` 7. These are the user and system times of the ngspice processes, sampled from /proc every 5 s. The core's sign-off adds about 8 minutes. The whole run is over the CPU budget of about 180 minutes, so a 2-core machine would need about 145 minutes, above CI's 120; this stands in `signoff/pending`. A whole-chain decode takes about 20 minutes of CPU at one corner, so `make corners` is best left running.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block, and the top cell `fukuro_rx` with the coil and the wire-load estimates of the IF chain |
| `layout/` | `core.py`, the `klayout.db` script that draws the core, and `merge_fingers.py`, which merges the parallel fingers of Magic's extraction |
| `bench/` | plain ngspice testbenches, one for each row, and under `bench/model/` the decks of the model bench |
| `fukuro/` | measurement code: tone amplitude by DFT over whole periods and by a fit over a decaying offset, S11 and mu through scikit-rf, the running mixer's IF impedance and the noise figure's Friis combination, bit decisions over each bit's middle half, intercept extrapolation; the receiver model, its bench and its report |
| `scripts/` | `crossings.sh` (crossing runs from a scratch copy), `follow.py` (progress of long runs), `sample_stats.py` (mean and spread of mismatch samples), `record_run.py` (records a run's figures), `datasheet.py` (the datasheet and the table of results) |
| `tests/` | pytest tests with their inputs under `tests/cases/`, and the planted faults under `tests/faults/` that `signoff` applies to a copy |
| `signoff/` | the sign-off configurations of the receiver and the core, the copies of the locked limits, and the pending list |
| `doc/` | the datasheet (generated), the design review table, notes on design failures met on the way, and the plots with their generators |
| `runs/` | recorded results of the long make targets, and under `runs/values/` the figures of each recorded sign-off run |

## Measurement conventions

Conversion gain is the VGA's differential output at the IF over the voltage at a matched 50 ohm antenna pin (half the source EMF), from a -80 dBm transient. The tone is taken over two consecutive IF periods from 0.5 us, which must agree within 0.1 dB; each window is fitted by least squares with the tone, its harmonics and a second-order trend, because the LO's start leaves a decaying offset at the VGA output with the drawn core (see `doc/failures/layout-lo-self-mixing.md`).

S11 comes from nine tones with the LO running, taken as incident and reflected waves by DFT.

The noise figure is an estimate, because ngspice has no periodic noise analysis. The LNTA's noise comes from `.noise` at RF with one switch held, doubled for the image band; the IF chain's from `.noise` at 2 MHz with the running mixer's IF impedance placed, noiseless, across the TIA inputs; the two combine through the mixer's 2/pi conversion. The `nf` bench measures that impedance at its own corner, with a second core in the same deck whose LO runs and whose IF ports are driven with 2 mV differential at 2 MHz, and its post prints it. With the switches held, the TIA inputs see only the coupling capacitor, about 20 kohm at 2 MHz, and the estimate reads about 11 dB better than the running mixer does (schematic, first-cut TIA, in `doc/failures/nf-held-switch.md`).

Supply current is a transient average with the LO running.

The LNTA's stability factor mu is taken from 0.1 to 10 GHz on the whole extracted core with its LO pins quiet, port 2 at the LNTA output. The servo's loop gain (`servo_loop`) is opened by Tian's method between the replica and the servo. That needs a probe inside the core, which its flat extraction does not offer, so this bench alone places the core's schematic parts, with wiring estimates on the core's nets and the MIM bottom plates on its ports.

The TIA has its own low-noise op-amp (`circuit/tia_opamp.sp`), a two-stage fully differential Miller amplifier like the VGA's (`circuit/opamp.sp`): an lvt pfet input pair of 800 um at 150 uA a side, first-stage nfet loads degenerated by 1.15 kohm, so that they add about a third to the pair's noise and no flicker, and Miller capacitors set for a gain near 160 at 2 MHz, which by the op-amp's hand design leaves the TIA input near 120 ohm. The model bench reads it as 80 + 98j ohm at tt (127 ohm) and 83 to 175 ohm in magnitude at the other corners, against the running mixer's 886 ohm at tt (run F, extracted).

While the LO is stopped, both lo_p and lo_n must be held high. The switch gates are AC-coupled, so a stopped LO with one phase high and the other low charges the two couplings to opposite levels, and the start of the LO then unbalances the switches for about 0.1 us and sends a false one to `data`. With both phases high the start is common mode, `data` stays low, and a burst can follow 0.2 us after the LO starts. The decode benches start the burst then, and count as an error any one before the burst and any change of level inside a bit's middle half.
