Design review
=============

The plan was reviewed by reading it against the specification before any design work, and a second reading added three cases. Each row gives the failing case, its severity, what was done about it, and the bench or run that covers it. Figures in the first column are hand arithmetic from the review. Figures in the fix column are schematic, from the benches in the last column run with `signoff run` or `signoff sim` on 2026-12-22, except the detector gain, the band edges and the ripple, which come from the block design-aid decks of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A square-law follower detector has a gain of 0.04 to 0.13 near the trip level, so a 2.5 mV comparator sigma refers to about 25 mV at the VGA output.
     - High
     - Envelope preamplifier with a gain near 4 ahead of weak-inversion lvt followers read at their drains (gain about 1.35 at ss_cold near the trip), comparator input pair of 300 um^2.
     - ``threshold`` at ss_cold, 30 samples; ``make detector`` (detector output against amplitude at ss_cold)
   * - With a steady tone the envelope minus the threshold never changes sign, so half the threshold samples find no trip.
     - High
     - A built-in decision offset above the replica level, and a slow amplitude ramp up and down that crosses it both ways. A sample with a missing crossing prints no figure, so the run fails.
     - ``threshold`` at ss_cold, 30 samples
   * - A threshold set for half ones settles at 0.75 of the step for 1011, too close to the comparator offset.
     - Medium
     - The threshold sits two thirds of the way from the replica level to the low-pass copy, so 1011 settles near half the step.
     - ``decode`` at every corner; ``make decode8``
   * - The model's BER holds only well under the NF limit with a 7.6 MHz noise bandwidth.
     - Medium
     - Second IF pole in the VGA. The band edge is 4.8 MHz at tt and 3.65 MHz at ss_hot, because a 3.5 MHz edge at tt would cost more than 1.2 dB at ss_hot.
     - ``model`` (not built yet, listed in signoff/pending)
   * - 20 ps LO edges make the whole-chain run 15 to 22 minutes a corner.
     - Medium
     - The decode deck starts from the operating point, sets the threshold by ``.ic``, caps the step at 10 ps, and records its CPU time.
     - ``decode``, CPU time in its log
   * - The gain table left out the TIA pole and the coil loss.
     - Low
     - Both are in the simulated chain. The coil is 7.6 nH with Q = 12.
     - ``frontend`` at every corner
   * - The full-wave detector returns to its zero level at each IF zero crossing, so the 4 MHz ripple reaches the comparator.
     - High
     - Matched second-order low-pass on detector and replica. The ripple near the trip level is 23 to 26 % of the mean, above the planned 8 %, and decoding still holds.
     - ``decode`` at every corner
   * - S11 taken with the LO held is not the operating state.
     - Medium
     - S11 comes from a multi-tone transient with the LO running. The held-switch sweep read 10 dB better than the running mixer, which set R_F.
     - ``s11`` at every corner
   * - TIA and VGA could latch with both outputs at vdd at power-up, and the start-up figure timed only the bias.
     - High
     - The op-amp has a start-up pair from its tail to the first-stage outputs. In the runs made, the latched state was not stable even without it. The start-up figure now includes the TIA and VGA output common modes, the LNTA output and the envelope level.
     - ``startup`` at every corner
   * - Three S11 points missed the peak of the TIA input impedance, 5 to 20 MHz from the LO.
     - Medium
     - Nine tones at -38, -20, -10, -4, +2, +6, +12, +22 and +46 MHz from the LO, none the image of another, in one 0.5 us window that holds whole periods of each tone, the LO and each image.
     - ``s11`` at every corner
   * - A decode from a threshold set by hand cannot tell a miswired threshold network from a good one.
     - Medium
     - The decode deck first measures this corner's VGA amplitude, then runs a replica demodulator on repeated 1011 at that amplitude for 50 us, and starts the threshold from the level it reached.
     - ``decode`` at every corner
