# Noise figure with the mixer's switches held

The first noise figure estimate held one mixer switch on and ran the IF `.noise` with nothing else across the TIA inputs. With the switches held, the TIA sees only the mixer's 4 pF coupling capacitor at 2 MHz, about 20 kohm, so the op-amp's input voltage noise reached the output with a noise gain near 2 and the estimate read 8.3 dB at tt. With the LO running, the switches translate the RF side's impedance down to the IF, and the TIA inputs see about 760 ohm differential. The op-amp's voltage noise is then gained by about 1 + 2 R_F / 760 ohm, 27 with R_F = 10 kohm, and the same receiver reads 19.6 dB at tt.

The `nf` bench now measures the running mixer's IF impedance at its own corner, with a second core in the same deck whose LO runs and whose IF ports are driven with 2 mV differential at 2 MHz, and places that impedance, noiseless, across the TIA inputs before the IF `.noise`. The held switches remain only for the RF `.noise` and the transconductance, which the running LO does not change to first order.

The figures are schematic, from `signoff sim signoff/rx.toml nf --corner tt` with the first-cut TIA, before and after the change (756 ohm measured, 19.58 dB).
