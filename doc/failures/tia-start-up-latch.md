# TIA op-amp held with its outputs at vdd

Two first-stage load arrangements of the TIA op-amp had a second operating point with both outputs at vdd. When the outputs are high, the inputs follow through R_F, the tail pfet runs out of drain voltage and the pair carries less than the loads can sink, so the first stage stays low and the second stage keeps the outputs high.

Loads biased from a fixed replica with only a small trim from the common-mode amplifier could not be turned off, and the op-amp held at that point at tt. With the folded common-mode control, a mirror of 1:1 took at most 16 uA out of a 17 uA load bias, so the loads still sank what the start-up clamps could supply. The regular-threshold clamps also never turn on at 1.62 V, because they need the tail 1.1 V above V_CM.

The fold mirror now takes three times the reference current out of 50 uA, so a high output common mode cuts the load bias to zero, and the clamps are pfet_01v8_lvt devices that carry about 2% of the tail in normal operation. `startup` settles at every corner.

The figures are schematic, from the operating point of a design-aid deck outside the project (the TIA with the bias block and its VGA load, run with `signoff sim` at tt).
