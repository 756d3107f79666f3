# Envelope follower headroom

With the follower gates tied straight to the preamplifier outputs, the follower drains sat only 56 mV below their sources at ff_hot, because the tail resistor drop grows with vdd while the gate level does not. The followers were also in moderate inversion at W/L 10, which gave a detector gain of only 0.15 at 40 mV. The gates are now AC-coupled and biased from a diode-connected replica pair, so each follower's drain sits at its gate level in every corner. The followers are 150/1 for weak inversion, which raised the detector gain near the trip level to 1.0 at tt and 1.35 at ss_cold.

The figures are schematic, from the block design-aid decks (ideal bias current and V_CM) and the `tia_loop`, `vga_loop` and `threshold` benches run with `signoff sim` during the first cut.
