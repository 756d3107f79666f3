# Common-mode noise of the TIA in the noise figure estimate

The `nf` bench holds one mixer switch on, so only one TIA input sees the mixer's coupling capacitor. Noise in the output common mode then reaches the inputs through R_F unequally and appears as differential noise. The first version of the low-noise op-amp read 11.5 dB at tt in a design-aid deck although its differential input noise was 4.4 nV/sqrt(Hz).

Three common-mode paths were found in the `.noise` breakdown, and each was closed:

| Source | Share of the IF noise | Fix |
|---|---|---|
| bias block current, mirrored into the tail and the load bias | 60% at tt | RC filter on the op-amp's mirror gate |
| common-mode amplifier with an undegenerated fold | about half at ss_hot | degenerated fold diode and mirror |
| the VGA's common-mode amplifier, coupled onto vcm through its gate capacitance | 21% of the output common-mode noise | RC filter on vcm inside the op-amp |

The output common-mode noise at 2 MHz fell from 410 to under 300 nV/sqrt(Hz). The common-mode amplifier, the load bias source and the fold still make about 40% of the IF noise at ss_hot, because the amplifier's 30 kohm degeneration, which the loop's recovery needs, gives it only about 25 uS. The merged `nf` bench gives 8.52 dB at tt and 10.11 dB at ss_hot.

The figures are schematic, from a design-aid deck outside the project (the `nf` bench with a noiseless 761 ohm or 939 ohm resistor across the TIA inputs, and a TIA deck with a 4 pF capacitor on one input, run with `signoff sim`), and from `signoff sim signoff/rx.toml nf --corner tt` and `--corner ss_hot`.
