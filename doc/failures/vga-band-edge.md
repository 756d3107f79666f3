# VGA band edge set by the op-amp

The first VGA gave 18.7 dB at 2 MHz at its maximum gain step instead of 20 dB, and its band edge at that step was 3.7 MHz at tt and 2.8 MHz at ss_hot. At a gain of 10 the feedback factor is 1/11, so an op-amp with 50 MHz GBW (1.2 pF Miller capacitors) closes the VGA loop near 5 MHz, and the loop itself became the second IF pole on top of the feedback capacitor. The Miller capacitors were cut to 0.8 pF (GBW 71 MHz at tt, 59 MHz at ss_hot) and the feedback capacitor to about 60 fF, which gives 19.7 dB at 2 MHz and keeps the TIA and VGA pole loss at 2 MHz to 0.74 dB at ss_hot.

The figures are schematic, from the block design-aid decks (ideal bias current and V_CM) and the `tia_loop`, `vga_loop` and `threshold` benches run with `signoff sim` during the first cut.
