# Bias reference stuck at ss_cold

With regular pfet_01v8 devices in the beta multiplier's mirror, the operating point at ss, 1.62 V, -40 C settled at 0.13 uA with the start-up device on and both gate lines at 0.59 V. The pfet threshold there is near 1 V, so a pfet diode and an nfet diode in series no longer fit comfortably in 1.62 V. The mirror now uses pfet_01v8_lvt, and the reference gives 10 uA at ss_cold.

The figures are schematic, from an operating-point design-aid deck of the bias block at ss, 1.62 V, -40 C.
