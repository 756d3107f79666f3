# Envelope follower output polarity

Two pfet source followers on a common source node select the lower of their two gates, so the common source falls as the IF amplitude grows. Read there, env would fall on a one and the comparator (out is 1 when env is above thr) would invert the data. The follower tail is now a res_high_po resistor to vdd, so the pair current rises as the source falls, and env is taken at the joined drains across a resistor to vss, where it rises with the signal.

The figures are schematic, from the block design-aid decks (ideal bias current and V_CM) and the `tia_loop`, `vga_loop` and `threshold` benches run with `signoff sim` during the first cut.
