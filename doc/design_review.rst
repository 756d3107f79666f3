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
     - ``model`` at every corner: ``ber_m74`` 3.9e-8 or less with 15 mV offset, NF of the model 10.79 dB or less, noise bandwidth 4.5 to 5.6 MHz printed (``make model``, runs/model.txt)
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

Review of the first landing
---------------------------

The review of the first landing read its netlists, benches, measurement code and sign-off configuration, and made a few runs of its own benches. Its seven findings, and two lesser points, are below, with what was done and the run that covers each. Figures in the fix column name their run: run A is the whole ``signoff run signoff/rx.toml`` of 2026-12-23 on commit 5a2fa48 with the core extracted, and run C its ``nf`` bench at the four corners after that bench's LO was changed (both in the README, under Results); the crossings are ``runs/crossings.txt`` and the mismatch runs ``runs/mismatch.txt``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - The noise figure was estimated with the mixer's switches held, so the TIA inputs saw about 20 kohm at the IF instead of the running mixer's 760 ohm, and the op-amp's voltage noise, mostly from its first-stage nfet loads, was gained about 27 times without being counted. With the running mixer's impedance the first landing read 19.5 dB at tt.
     - High
     - The ``nf`` bench runs a second core with its LO running and its IF ports driven at 2 MHz, measures the IF impedance at its own corner and places it, noiseless, across the TIA inputs for the IF ``.noise``; its post prints that impedance. The TIA has its own low-noise op-amp (pfet input pair with more current, long low-gm loads). With the core extracted, the estimate is 9.35, 9.77, 11.08 and 9.39 dB at tt, ss_cold, ss_hot and ff_hot (run C), against the 13 dB limit. 11.08 dB at ss_hot is above the 11 dB design target, which was set so that the BER row holds at -74 dBm. The model bench, which reads the mixer's impedance with the TIA attached, gives 10.79 dB there, and its BER at -74 dBm is 3.9e-8.
     - ``nf`` at every corner (run A); known-answer tests of the impedance measurement in ``tests/``
   * - The LNTA's stability factor fell under 1 at a crossing of the slow corner with low passives at 1.62 V and 85 C.
     - High
     - LNTA stabilised with its LO quiet (gate padding, output R-C), and ``lnta_stability`` now places the whole drawn core, so mu is judged with its parasitics. At the eight crossings mu is 1.052 or more, least at ss, 1.62 V, 85 C with low passives, and at the four corners 1.062 or more (run A).
     - ``lnta_stability`` at every corner (run A) and at the crossings
   * - The conversion gain fell under 60 dB at the fast corner with low passives at 1.62 V and 85 C.
     - High
     - The low-noise TIA's higher loop gain at 2 MHz takes more of the IF current. At the eight crossings the gain is 63.7 dB or more, least at fs, 1.62 V, 85 C, and at the four corners 64.3 dB or more (run A).
     - ``frontend`` at every corner (run A) and at the crossings
   * - The LNTA current was set by a one-finger replica and small servo devices, about 14% sigma by estimate.
     - Medium
     - Replica of 1/5 of the LNTA inside its array, servo and mirror devices of 30 um^2 or more, bias mirrors at 4 um length. Over 30 fixed-seed samples at tt with the drawn core, the gain is 66.40 dB with a sigma of 0.42 dB (least 65.74), mu is 1.091 with a sigma of 0.0024 (least 1.086), and the core current is 1.42 mA with a sigma of 7.3%.
     - 30-sample mismatch runs of ``frontend`` and ``lnta_stability`` at tt (``runs/mismatch.txt``); ``decode_mismatch`` (run A)
   * - The MIM bottom plates on the LNTA gate were not budgeted.
     - Medium
     - The series capacitor's bottom plate faces rf and the pfet coupling capacitor's faces pgate, both in the schematic, and the core is signed off on its extraction. With the core extracted, S11 is -13.9 dB or better at the four corners (run A), and mu 1.062 or more.
     - ``s11`` and ``lnta_stability`` with the drawn core (run A)
   * - A false one followed every LO start, and the decode figure read one instant a bit.
     - Medium
     - Both LO phases are held high while the LO is stopped, so its start is common mode. The decode post counts a one before the burst, or a change of level inside a bit's middle half, as an error, and the burst starts 0.2 us after the LO.
     - ``decode`` (run A); tests of a clean record, a glitch inside a bit and a false one before the burst
   * - The LNTA bias servo's stability was not shown.
     - Medium
     - ``servo_loop`` opens the servo loop by Tian's method on the schematic core parts and gives loop gain and phase margin for the row ``servo_stability``. Phase margin of 110.0 degrees or more at the corners (run A), and 109.4 degrees or more at the passive crossings.
     - ``servo_loop`` at every corner (run A) and at the crossings
   * - Lesser point: the front-end DFT window lay in the VGA's coupling tail.
     - Low
     - The post compares two IF periods and fails on more than 0.1 dB between them. With the drawn core, the LO's start leaves a decaying offset of about 36 mV at the VGA output at tt, so each window is now fitted with a second-order trend, the tone and its harmonics.
     - ``frontend`` at every corner (run A); known-answer tests with a decaying offset
   * - Lesser point: the decode deck's replica demodulator draws its own mismatch, so its threshold start differs from the chain's by about 1 mV.
     - Low
     - Accepted. The threshold then settles towards the chain's own level over the burst, and the three mismatch samples decode.
     - ``decode_mismatch`` (run A)
   * - Found here: the loop benches read the phase at unity gain as it was printed, so a loop whose phase had turned by a whole turn looked stable.
     - Medium
     - The margin is referred to the loop's low-frequency phase and wrapped, and a planted fault with the TIA's Miller capacitors crossed must fail ``tia_stability``.
     - ``tia_loop`` and ``vga_loop`` at every corner (run A); fault ``tia_miller_crossed``
   * - Found here: the extracted core ran two to three times slower than the schematic, from one transistor a finger.
     - Medium
     - The core is signed off on Magic's extraction with the parallel fingers of each transistor merged, every wiring capacitor kept (``make extracted``).
     - ``pex`` and ``lvs`` of ``signoff/core.toml``; ``tests/test_merge_fingers.py``

Review of the second and third landings
---------------------------------------

The review of the landings that brought the low-noise TIA, the drawn core and the model reran CI on a clean clone and ran the benches at stronger inputs than the rows use. Its five findings are below. Run G is ``signoff run signoff/rx.toml`` on commit ec235bb with the core extracted (README, under Results); the records named in the last column are under ``runs/``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - The sign-off took 293.5 CPU minutes alone, about 21 for each of the seven decodes, so a 2-core CI machine would need 150 to 175 minutes against its 120.
     - High
     - The LO benches use 60 ps edges, the edge that a three-stage SKY130 inverter buffer makes into the switch-gate couplings (``bench/lo_driver.sp``), with lo_p the complement of lo_n, steps of at most 20 ps (10 ps in ``s11``) and a charge tolerance of 1e-12. At tt this reads the gain, the noise figure and S11 within 0.06, 0.02 and 0.20 dB of a run with a 2 ps step and reltol 1e-4, and the decode gives the same bits, with a quarter to a seventh of the time points. Every corner and mismatch sample is kept. Run G took 81 CPU minutes and 22.7 minutes of wall time on 8 cores, shared with other runs, and the core's sign-off 3.5 CPU minutes.
     - ``runs/step_reference.txt``; ``runs/ci_time.txt``, printed by ``.ci/run`` at the end of each run
   * - A burst from rest was not decoded cleanly: after the first one, ``data`` fell 0.67 us late, because the envelope decayed towards a threshold that had had one bit to climb from rest.
     - Medium
     - The threshold filter is 1.2 us instead of 11 us, still a linear low-pass two thirds of the way from the replica level to the envelope, and the comparator's gain-stage nfet is 4/1 instead of 16/4, so its first stage recovers from a one within 0.1 us. 10110100 from rest decodes at tt and ss_cold with no unsteady bit. The short filter follows the pattern, so the threshold at the bits of 1011 is 0.63, 0.33, 0.49 and 0.59 of the one level instead of 0.5. The model now reads those levels from a demodulator transient, and at -74 dBm its BER is 7.8e-5 at ss_hot, the worst corner, against 1e-3. The sensitivity for a BER of 1e-3 falls by 1.5 to 2.3 dB, to -76.1, -75.8, -75.0 and -75.0 dBm at tt, ss_cold, ss_hot and ff_hot (run G, ``runs/model.txt``). A threshold that tracks only while ``data`` is high would keep every bit near 0.5 and recover it, and is not built yet.
     - ``make decode8`` and ``make decode8 CORNER=ss_cold`` (``runs/decode8.txt``); ``decode``, ``decode_mismatch``, ``threshold`` and ``model`` (run G)
   * - A -30 dBm burst at maximum gain was read as 1111, because ``data`` fell only 0.93 us after the first one.
     - Medium
     - Not mended. The slow stage is the VGA's 50 pF input coupling. The overloaded op-amps pump it, and a burst that ends leaves about 8% of its amplitude on a first-order high-pass, which the envelope preamplifier reads as signal for about a microsecond. A 200 pF coupling decoded up to -20 dBm at tt, but it held the step that the LO start leaves at the TIA output under mismatch for 3.8 us, and two of the three ss_cold mismatch samples of the locked decode failed, so it was taken out. Clamps across the TIA feedback and the VGA outputs bent the model's two-tone slopes and were dropped. At maximum gain, 1011 decodes at -60 and -40 dBm at tt and is lost at -20 dBm there and at -30 dBm at ss_cold. At the lowest step it decodes from -50 to -20 dBm at tt. The design target stands in ``signoff/pending`` with these attempts.
     - ``make range`` (``runs/range.txt``)
   * - The corner and mismatch decode records came from the first-cut chain and named no commit.
     - Low
     - Rerun on the present chain. Every record under ``runs/`` names its commit and date.
     - ``make corners``, ``make mc VDD=1.62 SEED=7`` (``runs/corners.txt``, ``runs/mc.txt``)
   * - The README repeated the datasheet.
     - Low
     - The README keeps the design, the results with their runs, the ports, the set-up and the make targets. The measurement conventions, the model and the run time are in ``doc/design-notes.md``, and the generated datasheet quotes every record.
     - reading
   * - The threshold spread and the trip amplitudes come from ideal 10 uA feeds and an ideal V_CM, so they leave out the bias block's current and mismatch at the corner.
     - Low
     - Stated in the README's notes, not remeasured.
     - reading
   * - With the LO stopped no switch loads the TIA inputs, so the common-mode margin read 40.9 degrees at ss, 1.62 V, -40 C, passives low.
     - Low
     - 0.87 kohm and 10 pF to ground a side, 55.6 degrees there.
     - ``tia_loop``; ``make crossings``
