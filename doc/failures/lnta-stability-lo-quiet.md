# LNTA stability with the LO quiet

Once `lnta_stability` placed the whole core, with the mixer attached and its LO pins quiet, mu was 1.023 at ss_hot and 0.984 at ss, 1.62 V, 85 C with resistors and capacitors low. With the LO quiet, the switch gates sit at 0.6 vdd and the switches are off at ss, so the LNTA output is almost lossless up to 10 GHz. Holding one switch on gave mu above 1.25, but the quiet state is the one the receiver is in before its LO starts, so the bench keeps it.

A larger gate padding capacitor (11 um square) reached mu of 1.064, but its resistor took 1.2 to 1.5 dB off the transconductance from the source and added 1.0 to 1.4 dB of noise figure. An output R-C alone cost 0.5 dB of LNTA transconductance for each 0.04 of mu. The LNTA now has 20 nfet and 40 pfet fingers in place of 28 and 56, with less gate-drain overlap, a 55 fF MIM at the gate to restore the match, and 18 fF with 1.35 kohm at the output. The replica ratio became 1/5, and the bias block's output to the core grew from 8 to 11 fingers to keep the LNTA near 1 mA. The worst mu is now 1.094, at the crossing above.

The MIM bottom plates were placed in the same runs. mu does not move with any lossless element on the input side, because the load-plane stability region is unchanged by a lossless network at port 1, so the 73 fF plate of the series capacitor affects only the match.

The figures are schematic, from `signoff sim signoff/rx.toml lnta_stability` at the locked corners and at the crossings in a scratch copy, and from `signoff sim signoff/rx.toml nf` at tt and ss_hot.
