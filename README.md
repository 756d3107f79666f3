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

Every row of the specification is judged with the RF core drawn and extracted (Magic's netlist with the parallel fingers of each transistor merged), and the IF chain from its schematic with wire-load estimates. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors at their slow and fast corners. Each cell gives the schematic figure, then the extracted one.

<!-- results table from scripts/datasheet.py -->

| Row | Limit | tt (sch / ext) | ss_cold (sch / ext) | ss_hot (sch / ext) | ff_hot (sch / ext) |
|---|---|---|---|---|---|
| Conversion gain at maximum gain, antenna pin to VGA differential output | at least 60 dB | 67.39 / 66.22 | 65.74 / 64.22 | 66.28 / 64.77 | 67.39 / 66.62 |
| S11, worst from 2.400 to 2.4835 GHz | at most -10 dB | -12.24 / -16.37 | -15.81 / -14.16 | -15.37 / -14.25 | -10.23 / -19.85 |
| Noise figure estimate: LNTA .noise at RF, IF .noise with the switches held, Friis through 2/pi, image band counted | at most 13 dB (stretch at most 10 dB) | 7.904 / 8.568 | 7.679 / 8.517 | 8.924 / 9.812 | 8.143 / 8.744 |
| Supply current, LO running | at most 3 mA at tt | 2.395 / 2.395 | - / - | - / - | - / - |
| Bit errors of the whole chain on a -70 dBm OOK pattern 1011, threshold settled | 0 | - / 0 | - / 0 | - / 0 | - / 0 |
| Comparator threshold referred to the VGA output, 1 sigma of 30 mismatch samples, untrimmed (3 sigma at most 15 mV) | at most 5 mV at ss_cold | - | 2.667 | - | - |
| Model bit error rate at -74 dBm, this corner's gain and noise figure, threshold offset 15 mV | at most 0.001 | 3.082e-07 | 2.635e-07 | 1.311e-05 | 4.119e-05 |
| Bit errors of the whole chain on a -70 dBm 1011 at 1.62 V, three fixed-seed mismatch samples | 0 at ss_cold | - / - | - / 0 | - / - | - / - |
| Model conversion gain against the transistor front-end, magnitude of the difference | at most 1.5 dB | 0.04532 | 0.3829 | 0.2235 | 0.03925 |
| LNTA two-port stability factor mu (Edwards-Sinsky), least from 0.1 to 10 GHz | at least 1 | 1.158 / 1.092 | 1.120 / 1.071 | 1.108 / 1.062 | 1.270 / 1.161 |
| TIA differential loop phase margin | at least 45 deg | 72.10 | 72.70 | 71.95 | 71.08 |
| TIA common-mode loop phase margin | at least 45 deg | 63.19 | 62.25 | 63.99 | 63.93 |
| VGA differential loop phase margin, worst gain step | at least 45 deg | 79.01 | 83.37 | 81.03 | 74.39 |
| VGA common-mode loop phase margin, worst gain step | at least 45 deg | 70.76 | 72.53 | 72.39 | 68.93 |
| LNTA bias servo loop phase margin | at least 45 deg | 111.8 | 113.1 | 112.3 | 110.0 |
| Bias start-up from a dead supply, time to settle within 5% after the supply reaches 90% | at most 10 us | 6.412 / 6.411 | 7.292 / 7.294 | 7.240 / 7.235 | 5.557 / 5.558 |
| Model in-band IIP3, tones at fLO+5 and fLO+8 MHz, stretch | at least -30 dBm (stretch) | -31.29 | -33.32 | -29.22 | -28.79 |
| TIA differential loop phase margin with the LO stopped | at least 45 deg | - / 70.60 | - / 71.87 | - / 70.85 | - / 68.94 |
| TIA common-mode loop phase margin with the LO stopped | at least 45 deg | - / 62.72 | - / 61.74 | - / 63.55 | - / 63.46 |

<!-- end of results table -->

The figures come from these runs of 2026-12-24, both on commit fac1dad and recorded under `runs/values/`:
- Run I, extracted: `signoff run signoff/rx.toml`, which ended with SIGNOFF PASS (every row met, both planted faults caught). The core's own sign-off, `signoff run signoff/core.toml`, passed on the same commit.
- Run S, schematic: `signoff sim signoff/rx.toml frontend s11 nf lnta_stability supply startup --schematic --samples 0`. The threshold, servo and VGA loop benches hold no drawn part, and the TIA loop holds it only with the LO stopped, so one figure stands for both. The decode and the model were run with the core extracted only.

The drawn core costs 0.8 to 1.5 dB of gain and 0.6 to 0.9 dB of noise figure (run S against run I), mostly through the wiring capacitance on the LNTA output. The input match was set with that wiring and the MIM bottom plates in place, so the schematic alone reads S11 of -10.2 dB at ff_hot, where the drawn core reads -19.8 dB. The noise figure estimate meets its limit and the 10 dB stretch row at every corner, with 9.81 dB at ss_hot (run I, extracted). About 1 dB of that came from the TIA's input common-mode load, which evens the common-mode loads that the estimate's held switch leaves unequal, so the running receiver gains less than the estimate shows (`doc/failures/nf-stretch-common-mode-noise.md`).

The threshold spread and the trip amplitudes are measured on the envelope detector and comparator fed from ideal 10 uA bias currents and an ideal V_CM, so they leave out the bias block's current at the corner and its mismatch.

A burst from rest, 10110100 with the threshold starting at its no-signal level, decodes at tt and ss_cold (`make decode8`, `runs/decode8.txt`). The threshold filter that makes this possible, about 1.2 us, follows the pattern, so the model's sensitivity for a BER of 1e-3 is 1.5 to 2.3 dB lower than with a slow filter (model, run G against run F, both before the TIA's input common-mode load), from -76.3 dBm at tt to -75.1 dBm at ff_hot (model, run I). The BER at -74 dBm is 4.1e-5 at worst, against the limit of 1e-3. At maximum gain, 1011 decodes (extracted core) from -70 to -40 dBm at tt but is lost at -20 dBm, and at -30 dBm at ss_cold, because the VGA's input coupling recovers slowly from overload. At the lowest gain step it decodes from -50 to -20 dBm (`make range`, `runs/range.txt`). Both limitations are described in `signoff/pending`.

`doc/datasheet.md` collects every figure with its run, the long make targets' records and the plots. `doc/design-notes.md` explains how each figure is measured, the receiver model behind the model rows, and what each bench costs to run. What is not met is listed in `signoff/pending`.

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

You need ngspice 45, Magic and Netgen, KLayout's Python module, the sky130A PDK under `$PDK_ROOT`, Python 3 and `signoff`, the sign-off command installed on this machine. On a fresh machine, these two commands do all the set-up. The first draws and extracts the core and runs the whole receiver at the typical corner, printing the bits sent and received. The second runs the tests of the measurement code.

```
python3 -m pip install -r requirements.txt && make typical
python3 -m pip install -r requirements.txt && make test
```

| Target | What it does |
|---|---|
| `make extracted` | draws the core (`layout/core.py`), extracts it through `signoff extract` and merges its parallel fingers; every simulating target runs it first |
| `make layout` | DRC, LVS and extraction of the core through `signoff`, the layout picture, and `s11` and `frontend` at tt on the extracted core |
| `make smoke` | `frontend` and `startup` at tt |
| `make typical` | decode of a -70 dBm 1011 burst at tt, printing the bits |
| `make corners` | the same decode at the four corners, recorded in `runs/corners.txt` |
| `make mc VDD=1.62 SEED=7` | the same decode over fixed-seed mismatch samples, recorded in `runs/mc.txt` |
| `make decode8 CORNER=tt` | 10110100 with the threshold starting from rest, recorded in `runs/decode8.txt` |
| `make range` | decodes of 1011 at maximum gain from -60 to -20 dBm, recorded in `runs/range.txt` |
| `make mismatch` | `frontend` and `lnta_stability` at tt over 30 mismatch samples, recorded in `runs/mismatch.txt` |
| `make crossings` | each block's shortest bench at the corner crossings, recorded in `runs/crossings.txt` |
| `make model` | the model bench at the four corners, BER against input power and sensitivity yield, recorded in `runs/model.txt` |
| `make detector` | detector output against amplitude at ss_cold |
| `make signoff` | `signoff run signoff/rx.toml` |
| `make record NAME=G KIND=extracted FOLDER=build/signoff/rx COMMAND="signoff run signoff/rx.toml"` | records a run's figures under `runs/values/` with its kind, command, commit and date |
| `make datasheet` | writes `doc/datasheet.md` and the table above from the records under `runs/` |
| `make plots EXT=... SCH=... MODEL=...` | draws the plots in `doc/plots` from those run folders |
| `make test` | pytest on the measurement code in `fukuro/`, the scripts and the finger merge |

## Sign-off

`signoff run signoff/rx.toml` judges every row of the specification at every corner and mismatch sample, with the planted faults, and `signoff run signoff/core.toml` the drawn core's DRC, LVS and extraction. CI (`.ci/run`) runs the tests, draws and extracts the core, prints `signoff/pending` and runs both. Only a last line of SIGNOFF PASS is signed off.

## Project layout

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block, and the top cell `fukuro_rx` with the coil and the wire-load estimates of the IF chain |
| `layout/` | `core.py`, the `klayout.db` script that draws the core, and `merge_fingers.py`, which merges the parallel fingers of Magic's extraction |
| `bench/` | plain ngspice testbenches, one for each row, the LO buffer deck that sets the benches' LO edge, and under `bench/model/` the decks of the model bench |
| `fukuro/` | measurement code: tone amplitude by DFT over whole periods and by a fit over a decaying offset, S11 and mu through scikit-rf, the running mixer's IF impedance and the noise figure's Friis combination, bit decisions over each bit's middle half, intercept extrapolation; the receiver model, its bench and its report |
| `scripts/` | `crossings.sh` (crossing runs from a scratch copy), `follow.py` (progress of long runs), `sample_stats.py` (mean and spread of mismatch samples), `record_run.py` (records a run's figures), `datasheet.py` (the datasheet and the table of results), `cpu_watch.py` (wall and CPU time of a run, by bench) |
| `tests/` | pytest tests with their inputs under `tests/cases/`, and the planted faults under `tests/faults/` that `signoff` applies to a copy |
| `signoff/` | the sign-off configurations of the receiver and the core, the copies of the locked limits, and the pending list |
| `doc/` | the datasheet (generated), the design review table, notes on design failures met on the way, and the plots with their generators |
| `runs/` | recorded results of the long make targets, the step-control check, the run times of CI, and under `runs/values/` the figures of each recorded sign-off run |

