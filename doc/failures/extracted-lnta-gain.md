# Gain lost to the core's wiring

With the core extracted, the conversion gain at tt is 59.39 dB against 61.63 dB on the schematic, under the specification's 60 dB. Both figures come from `signoff sim signoff/rx.toml frontend --corner tt`, extracted and with `--schematic`, on the same circuit files, whose top cell no longer carries wire load estimates on the core's nets.

The loss is wiring capacitance, not the finger-by-finger devices of the extraction. An AC deck outside the project took the RF transconductance into the TIA with the switches held (the first step of the `nf` bench) at tt. It gave 11.83 mS on the schematic and 9.03 mS on the first drawing, and 11.6 mS on that drawing with every wiring capacitor deleted. Deleting one group at a time, the capacitance on the LNTA output (37.6 fF to vdd, 28.7 fF to vss, 10.3 fF to pgate and 5.8 fF to the gate) cost 1.4 dB, that on pgate 0.7 dB and that on the gate 0.55 dB.

In the first drawing the gate bars lay between the drains and the output bus, so every drain strip crossed a gate bar and its met3 strap. The bars now sit on the source side of both rows. This removed the output's coupling to the gate and to pgate, raised the transconductance to 9.41 mS and the gain from 58.96 to 59.39 dB. What is left on the output is mostly the side coupling of the drain strips to their source neighbours over each 4 um finger, and on pgate the pfet coupling capacitor's bottom plate (20 fF). The layout cannot remove either, so the LNTA needs about 0.6 dB more gain at tt to meet the row with the drawn core.
