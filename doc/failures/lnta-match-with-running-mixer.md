# LNTA input match with the LO running

The first LNTA was matched on an AC sweep with one mixer switch held on and an ideal virtual ground behind it, which gave S11 near -20 dB with R_F = 720 ohm. The `s11` bench, which drives tones with the LO running, read -8.8 dB at tt. With the mixer switching into the real TIA the LNTA sees a higher load, its voltage gain rose from about 1.3 to 3.4, and R_F / (1 + A) fell well below the 270 ohm that the Q = 2 match needs. R_F was raised to 1.65 kohm by running the `s11` bench itself, which gives -16 dB at tt. The held-switch AC sweep is kept only as a design aid.

The figures are schematic, from `signoff sim signoff/rx.toml s11 --corner tt` before and after each change, and from a held-switch AC design-aid deck.
