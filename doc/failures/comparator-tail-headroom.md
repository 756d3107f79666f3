# Comparator tail headroom

The first comparator used a 60/5 pfet_01v8_lvt input pair on a 4/8 nfet mirror. At ss_cold, with its inputs at the 0.67 V envelope level, the pair needed 0.8 V of source-gate voltage and the tail pfet was left with 0.15 V. The pair is now 150/2 in weak inversion, and the bias pfets are twice as wide for a lower overdrive. The tail now keeps 0.24 V at ss_cold.

The figures are schematic, from the block design-aid decks (ideal bias current and V_CM) and the `tia_loop`, `vga_loop` and `threshold` benches run with `signoff sim` during the first cut.
