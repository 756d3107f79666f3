# LNTA current over the corners

The LNTA pfet was first biased by a plain mirror from a one-finger diode. Its drain sits at the nfet's Vgs, about 0.75 V, while the diode's drain sits at its own Vsg, and at L = 0.15 um that difference moved the LNTA current from 0.33 mA at ss_cold to 2.4 mA at ff_hot. The core now holds a 1/28 replica of the LNTA, whose drain sits at the same voltage, and a small servo sets the pfet gate so that the replica draws the reference current. The remaining spread follows the constant-gm reference itself.

The figures are schematic, from a design-aid AC deck of the core with the bias block, run through `signoff sim` at each corner.
