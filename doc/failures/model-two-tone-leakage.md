# Two-tone products at the slow corners

`make model` stopped at ss_cold and ss_hot with "slope 3.94, not 3" and "slope 3.4, not 3" from the intercept extrapolation of the two-tone runs. Two causes were found.

The TIA was loaded by a VGA at maximum gain, which clipped at the upper two levels and loaded the TIA output unevenly. The VGA in the TIA's run is now set to its least gain, and the TIA tones are halved (65 to 260 mV).

The lone VGA's product at the lowest level read twice its cubic value at ss_hot. The envelope detector draws more current as the tones grow, so the VGA output carries a slow trend that grows with the square of the level, and a plain DFT leaks it into the 2 MHz bin. The products are now fitted together with every other product up to the third order and a second-order trend (`tones_over_trend`), which gives slopes of 3.0.

Seen in build/model/spec/model/ss_cold and ss_hot from `make model`.
