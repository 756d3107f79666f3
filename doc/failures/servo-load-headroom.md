# LNTA servo load without headroom

The enlarged servo first had a mirror load of regular pfet_01v8 devices, 12 um by 2.5 um, for their better matching. Their Vsg at 4 uA came to 1.17 V at tt and 1.24 V at ss_cold, so the diode node sat at 0.38 V at ss_cold against a tail at 0.21 V, and the input device on that side was near the edge of saturation. The replica then ran 4% above the reference at tt. The load is now pfet_01v8_lvt, 10 um by 3 um, which puts the diode node at 0.82 V at ss_cold and brings the replica within 2% of the reference at every corner.

The figures are schematic, from an operating-point design-aid deck of the core with the bias block and the TIA, run with `signoff sim` at tt and ss_cold.
