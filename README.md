# fukuro-rx

fukuro-rx is a 2.44 GHz low-IF OOK wake-up receiver IP for the always-on path of a sensor-node radio on SKY130 (sky130A). It is designed at transistor level in ngspice. The antenna pin drives a series L-C match into a current-reuse resistive-feedback LNTA, whose output current a single-balanced passive mixer commutates into a fully differential TIA. An AC-coupled VGA with static gain pins follows, and a full-wave envelope detector and comparator, whose threshold is a low-pass copy of the envelope, turn the 1 Mb/s OOK burst into bits.

```
 rf_in --L1(Q=12)--C1--+--[LNTA nfet/pfet, R_F]--Cc--[switch pair]==[TIA]==Cin--[VGA]==[envelope]--[comparator]-- data
                       |                               lo_p lo_n            gain1 gain0    |   thr (low-pass copy)
                  pfet gate bias (replica servo)                                          
 bias: constant-gm reference with start-up, V_CM = 0.37 vdd     core (drawn later): LNTA, switch pair, their bias
```

RF is 2.440 GHz, the LO 2.438 GHz (low side, from the chip or the bench), IF 2 MHz. Supply is 1.62 to 1.98 V, temperature -40 to 85 C.

## Results

Every figure below is from the schematic with estimated wire loads, since no layout is drawn yet. The figures come from `signoff run signoff/rx.toml` (run A, 2026-12-22, 23 min on 8 cores, 122 min of CPU) and, for the decode rows, from the same `signoff run` made by `.ci/run` on a clean clone of the final commit (run B, 2026-12-22). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors at their slow and fast corners.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| Conversion gain, maximum gain (dB) | at least 60 | 63.1 | 61.2 | 61.5 | 62.8 | A, schematic |
| S11, worst of nine tones 2.400 to 2.484 GHz (dB) | at most -10 | -16.9 | -19.6 | -19.5 | -15.5 | A, schematic |
| Noise figure estimate (dB) | at most 13 (stretch 10) | 8.3 | 9.1 | 9.9 | 8.3 | A, schematic |
| Supply current, LO running (mA) | at most 3.0 at tt | 1.72 | | | | A, schematic |
| Bit errors, -70 dBm 1011 | 0 | 0 (1011) | 0 (1011) | 0 (1011) | 0 (1011) | B and `make corners` (runs/corners.txt), schematic |
| Comparator threshold, 1 sigma of 30 samples (mV) | at most 5 at ss_cold | | 2.39 (mean 19.95) | | | A, schematic |
| LNTA stability factor mu, 0.1 to 10 GHz | at least 1 | 1.063 | 1.040 | 1.023 | 1.162 | A, schematic |
| TIA phase margin, differential / common mode (deg) | at least 45 | 59.5 / 73.8 | 64.5 / 78.7 | 61.0 / 75.7 | 55.8 / 70.1 | A, schematic |
| VGA phase margin, worst step, differential / common mode (deg) | at least 45 | 79.8 / 73.3 | 87.9 / 78.6 | 82.5 / 75.7 | 73.0 / 68.8 | A, schematic |
| Start-up from a dead supply, bias, LNTA, TIA, VGA and envelope levels (us) | at most 10 | 4.9 | 5.9 | 5.8 | 3.6 | A, schematic |
| Model BER at -74 dBm, model gain error, model IIP3 | | not built | | | | |

`make mc VDD=1.62 SEED=7` (tt process, 1.62 V, two mismatch samples and the plain run, `runs/mc.txt`) also decodes 1011 with no error. `make decode8` has not been run to the end yet. The noise figure meets the 10 dB stretch row at every corner, by 0.1 dB at ss_hot. The gain is above the limit everywhere but 1.8 dB short of the 63 dB design target at ss_cold. What is not met or not built is listed in `signoff/pending`.

The S11 of every corner (run A) and the decoded burst at tt (run B) are plotted in `doc/plots/s11.png` and `doc/plots/decode_tt.png`, which `doc/plots/make_plots.py` generates from the run folders.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| rf_in | input | 50 ohm | antenna pin, matched through the 7.6 nH coil and the series capacitor |
| lo_p, lo_n | input | 0 to vdd, 50 % duty | differential LO at 2.438 GHz, AC-coupled onto the switch gates; both must be high while the LO is stopped |
| gain1, gain0 | input | CMOS, static | VGA step, 11 is maximum gain (about 20, 14, 8 and 2 dB) |
| data | output | CMOS | demodulated bits, unclocked |
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | substrate and ground |

## Set-up and use

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 and `signoff`, the sign-off command installed on this machine. `signoff run` judges every row of the specification at every corner; only a last line of SIGNOFF PASS is signed off. Rows that are not met yet are listed, with their figures and reasons, in `signoff/pending`, which CI prints.

On a fresh machine, these two commands do all the set-up. The first runs the whole receiver at the typical corner and prints the bits sent and received, the second runs the tests of the measurement code:

```
python3 -m pip install -r requirements.txt && make typical
python3 -m pip install -r requirements.txt && make test
```

| Target | What it does |
|---|---|
| `make typical` | decode of a -70 dBm 1011 burst at tt through `signoff sim` |
| `make corners` | the same decode at tt, ss_cold, ss_hot and ff_hot, recorded in `runs/corners.txt`, failures too |
| `make mc VDD=1.62 SEED=7` | the same decode over fixed-seed mismatch samples, recorded in `runs/mc.txt` |
| `make decode8` | 10110100 with the threshold starting from rest, recorded in `runs/decode8.txt` |
| `make detector` | detector output against amplitude at ss_cold |
| `make signoff` | `signoff run signoff/rx.toml`, every row at every corner |
| `make test` | pytest on the measurement code in `fukuro/` |

A whole-chain decode takes about 24 minutes at one corner (the wall time of each single-thread decode run in run B, with eight runs sharing the cores), and the whole `signoff run` took 27 minutes on 8 cores in run B, so `make corners` is best left running.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block, and the top cell `fukuro_rx` with the coil and the wire load estimates |
| `bench/` | plain ngspice testbenches, one for each row |
| `fukuro/` | measurement code: tone amplitude by DFT over whole periods, S11 and mu through scikit-rf, the noise figure's Friis combination, bit comparison |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | the design review table and notes on design failures met on the way |
| `runs/` | recorded results of the long make targets |

## Measurement conventions

Conversion gain is the VGA's differential output at the IF over the voltage at a matched 50 ohm antenna pin (half the source EMF), from a -80 dBm transient. S11 comes from nine tones with the LO running, taken as incident and reflected waves by DFT. The noise figure is an estimate, because ngspice has no periodic noise analysis: the LNTA's noise from `.noise` at RF with one switch held, doubled for the image band, plus the IF chain's input-referred noise from `.noise` at 2 MHz, combined through the mixer's 2/pi conversion. Supply current is a transient average with the LO running.

While the LO is stopped, both lo_p and lo_n must be held high. The switch gates are AC-coupled, so a stopped LO with one phase high and the other low charges the two couplings to opposite levels, and the start of the LO then unbalances the switches for about 0.1 us and sends a false one to `data`. With both phases high the start is common mode, `data` stays low, and a burst can follow 0.2 us after the LO starts. The decode benches start the burst then, and count any one before the burst as an error.
