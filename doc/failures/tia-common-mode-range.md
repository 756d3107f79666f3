# TIA op-amp common-mode amplifier out of range

The low-noise TIA op-amp first drove its degenerated first-stage loads straight from the common-mode amplifier, as the shared op-amp does. The degeneration that keeps the loads quiet raises their gate to about 0.9 V, and a pfet_01v8_lvt pair whose gates sit at V_CM can only pull its drains to V_CM plus its threshold. With nfet_01v8 loads the gate needed 1.1 V and the op-amp settled with its outputs at 20 mV. With nfet_01v8_lvt loads it worked at tt, but the sense device was left in triode at ss_hot and ff_hot (drain-source margin -3 mV and -175 mV), and an sf corner at 1.62 V would be worse.

The amplifier's reference-side current is now folded down by an nfet mirror and taken out of a fixed 50 uA that feeds a degenerated replica of the loads, so the load gate can sit at any level between 0.15 V and vdd less 0.15 V.

The figures are schematic, from a design-aid deck outside the project (the TIA with its feedback network, the bias block, the VGA as load and 761 ohm noiseless across the inputs, run with `signoff sim` at tt, ss_hot and ff_hot).
