# LNTA stability factor under 1

With the gate padding capacitor alone to ground, mu fell to 0.98 near 10 GHz at tt, because the LNTA input is almost lossless there. A 110 ohm res_high_po in series with the 0.14 pF padding capacitor adds loss from 4 to 10 GHz and costs little at 2.44 GHz. Raising R_F above 1.65 kohm improves S11 and gain further, but takes mu under 1 from 1.6 GHz up at ss_hot (0.95 at 2.3 kohm), so R_F stops at 1.65 kohm.

The figures are schematic, from `signoff sim signoff/rx.toml lnta_stability` at each corner.
