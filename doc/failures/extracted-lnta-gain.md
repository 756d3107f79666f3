# Gain lost to the core's wiring

The first drawing of the core lost 2.24 dB of conversion gain at tt to its wiring: 59.39 dB extracted against 61.63 dB on the schematic of that time, from `signoff sim signoff/rx.toml frontend --corner tt`, extracted and with `--schematic`. An AC deck outside the project, which took the RF transconductance into the TIA with the switches held (the first step of the `nf` bench), had put the loss on three nets before the gate bars were moved to the source side of both rows. With every wiring capacitor deleted, the transconductance came back from 9.03 to 11.6 mS against 11.83 mS on the schematic. Deleting one group at a time, the capacitance on the LNTA output cost 1.4 dB, that on pgate 0.7 dB and that on the gate 0.55 dB.

With the bars on the source side, the output still carried 66 fF to the supplies, mostly the side coupling of each drain's met1 strip to the source strips beside it over the 4 um finger. In the present drawing the LNTA drains are contacted on li1 alone, and each drain's li1 runs out of the finger to two mcons under the output bus. The source strips keep their met1, since li1 there would add about 150 ohm of source resistance to each finger.

| Wiring capacitance, fF | First drawing, bars on the source side | Present drawing |
|---|---|---|
| LNTA output to vdd and vss | 37.5 and 28.5 | 13.3 and 17.7 |
| LNTA output to pgate and gate | 5.1 and 2.9 | 2.8 and 1.6 |
| gate to vss | 27.3 | 27.1 |
| pgate to vss and vdd | 20.1 and 14.8 | 19.1 and 11.5 |

The first drawing had 28 nfet and 56 pfet fingers, the present one 20 and 40. Of the gate's 27 fF to vss, 11 fF is the extraction's charge for the top plates of the series and pfet gate capacitors (see MIM area in the extracted wiring capacitance), and 2.3 fF is the plate overlap of the 55 fF gate capacitor. On pgate, about 13 fF is the bottom plate of the pfet gate capacitor, which the schematic places there.

With the present drawing and the first-cut TIA, the conversion gain at tt was 60.78 dB extracted against 62.09 dB on the schematic, a loss of 1.31 dB, from `signoff sim signoff/rx.toml frontend --corner tt` with and without `--schematic` on the same circuit files. The low-noise TIA's input impedance at the IF is much lower than the first cut's, which lowers the impedance that the switches present at the LNTA output, so its wiring capacitance takes less of the current: with it, the loss is 1.1 dB at tt and 0.7 to 1.5 dB over the four corners (runs A and S in the README's results).

Seen in build/extracted/core.spice from `make extracted` and in the runs named above.
