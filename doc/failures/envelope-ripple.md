# Envelope ripple above the plan's aim

The plan puts a matched second-order low-pass near 1.5 MHz behind the detector and aims at a 4 MHz ripple of about 8% of the envelope's mean. The envelope carries about twice that as an amplitude, and four times as peak-to-peak ripple. With a steady 200 mV tone at the VGA output at tt, the 4 MHz component of `env` is 28 mV against a step of 190 mV above its no-signal level (15%), and its peak-to-peak ripple is 61 mV (32% of the step). At ss_cold with 160 mV it is 20 mV (15%) and 42 mV (30%).

The first pole (1 pF on the 93 kohm drain load) sits near 1.7 MHz as planned. The second pole does not: the 61 kohm resistor drives 0.2 pF and the comparator's input, and the ratio of the 4 MHz component at `env` to that at `ddet` (0.61 at tt) puts it near 3 MHz. A pole at 1.5 MHz would need about 1.7 pF on `env` in all.

The ripple was left where it stands. Moving the second pole down to 1.5 MHz would cut the ripple by about 40%, but delays the envelope's fall after a one, which the burst from rest cannot spare at ss_cold (see the note "Late fall after the first one, with the threshold from rest"). A 0.50 pF env capacitor (in place of 0.34 pF) brought the ripple to 28% of the step at tt and delayed the first fall of 10110100 by 0.04 to 0.05 us.

When the comparator's gain-stage nfet was made small for the burst from rest, its input lost some Miller capacitance and the ripple rose to 36% of the step at tt. The env and rep capacitors went from 0.2 to 0.34 pF, which brought it back to 33% at tt (4 MHz component 15.4% of the step) and 30% at ss_cold (14.4%) on 975781b. With the final threshold capacitor (18300d4) it is 32% at tt (14.9%).

The figures come from a scratch deck that is not kept: the envelope, comparator and bias blocks driven at 2 MHz through 200 ohm a side (as in the threshold bench), schematic, read over 2 us of a steady one after 6 us, on commits 24b4bd4 (before), 8899d76, 975781b and 18300d4 (after).
