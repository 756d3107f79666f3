# False ones after the LO starts

The first decode runs read 1111 for 1011 at tt, ss_hot and ff_hot, and the comparator went high 0.18 us into the run, before the burst. The operating point is taken with the LO stopped, and when the LO starts the TIA output steps by about 74 mV for 0.1 us and then settles 1.3 mV away from its stopped level. The VGA turns this into a 0.56 V spike and a -53 mV tail that its input coupling takes about 1.5 us to lose, and the envelope detector reads the tail as signal. The receiver itself behaves this way after every LO start, so the decode benches now start the burst 1.5 us after the LO, and a user should allow the same after enabling the LO.

The figures are schematic, from `signoff sim signoff/rx.toml decode` at the four corners and a design-aid deck with the LO running and no burst, at tt.
